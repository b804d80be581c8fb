# ============================================================================
# gate.tcl : logic gate generator parameters and rows
# ============================================================================

source [file join $root layout lib gate.tcl]

# Bad parameters stop the generator and name the parameter
foreach {cell pattern} {
    gate_kind_unknown      {gate: unknown kind 'xor2' \(inv, nand2 or nor2\)}
    gate_parameter_unknown {gate: unknown parameter 'width'}
    gate_nwidth_below      {gate: NMOS finger width 0.415 \(wn 0.415 over 1\) is below the kit minimum 0.42}
    gate_pwidth_below      {gate: PMOS finger width 0.415 \(wp 0.415 over 1\) is below the kit minimum 0.42}
    gate_finger_below      {gate: NMOS finger width 0.415 \(wn 0.83 over 2\) is below the kit minimum 0.42}
    gate_length_below      {gate: NMOS length 0.145 is below the kit minimum 0.15}
    gate_plength_below     {gate: PMOS length 0.145 is below the kit minimum 0.15}
    gate_width_text        {gate: wn 'abc' is not a number}
    gate_length_text       {gate: lp 'short' is not a number}
    gate_fingers_text      {gate: fingers 'two' is not a whole number}
    gate_fingers_zero      {gate: fingers must be at least 1 \(got 0\)}
    gate_finger_off_grid   {gate: NMOS finger width 0.4333[0-9]* is off the 0.005 um grid}
    gate_row_narrow        {gate: NMOS finger width 1.0 does not fit the row's 0.84}
    gate_row_text          {gate: prow 'wide' is not a number}
    gate_tap_past          {gate: the row puts diffusion 15.005 um from its rail tap \(limit 15.0 um\)}
    gate_nfingers_nand2    {gate: nfingers differs from fingers in a nand2, which only an inverter allows}
    gate_nfingers_above    {gate: nfingers must lie between 1 and fingers 1 \(got 2\)}
    gate_nfingers_text     {gate: nfingers 'one' is not a whole number}
    gate_clamp_nand2       {gate: clamp is for a nor2 only, not a nand2}
    gate_clamp_two         {gate: clamp must be 0 or 1 \(got 2\)}
    gate_clamp_text        {gate: clamp 'yes' is not a whole number}
} {
    case $cell [list build_fails $cell $pattern]
}

# At the kit minimum, with fewer NMOS than PMOS fingers, exactly at the tap
# distance, abutted in a row and as a clamped NOR2, the cells build clean
foreach cell {gate_inv_minimum gate_nand2_minimum gate_nor2_minimum gate_inv_split
              gate_tap_limit gate_row gate_nor2_clamp} {
    case $cell [list build_clean $cell]
}

# Finger order and column roles
case gate_inputs_orders {
    expect_equal [prim::gate_inputs inv 3] {A A A}
    expect_equal [prim::gate_inputs nand2 1] {A B}
    expect_equal [prim::gate_inputs nor2 3] {A B B A A B}
}
case gate_roles_networks {
    expect_equal [prim::gate_roles parallel 5] {rail Y rail Y rail}
    expect_equal [prim::gate_roles series 5] {rail mid Y mid rail}
    expect_equal [prim::gate_roles series 3] {rail mid Y}
}

ktc_noise : sampled noise of an ideal RC
* ============================================================================
* ktc_noise.sp : kT/C noise of an ideal RC
* ============================================================================

.param rs = 1k
.param cs = 1p
.temp 27

VIN IN 0 dc 0 ac 1
RS  IN OUT {rs}
CS  OUT 0 {cs}

* The whole band, then its first and last decade alone
.control
noise v(OUT) VIN dec 20 1m 1T
let vn_total = onoise_total
echo "vn_total = $&vn_total"
noise v(OUT) VIN dec 20 1m 10m
let vn_first = onoise_total
echo "vn_first = $&vn_first"
noise v(OUT) VIN dec 20 100G 1T
let vn_last = onoise_total
echo "vn_last = $&vn_last"
.endc

.end

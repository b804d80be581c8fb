* sampler, extracted by Magic

* nothing was written

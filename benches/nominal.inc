* nominal code of the osc, duty, pushing and pnoise benches, near 433 MHz at tt with zero fine control
* on the extracted core; the trim bench searches from it and settles on the nearest code itself
.param nominal_code=10

* HANTO CORE: the drawn cell (pair, divider, cascode buffer and trim array).
* The reference (bias) and the hysteresis switch sit beside it in hanto_analog.
.subckt core vsto vss nbias pbias hys en cmp trim_mode te4 te3 te2 te1 te0
XDIV vsto vss tap_hi tap_lo casc_tap hys en divider
XCASC vsto vss casc_tap nbias casc cascode_buffer
XPAIR vsto vss tap_hi tap_lo casc nbias sa sb cmp pair
XTRIM vsto vss pbias sa sb te4 te3 te2 te1 te0 trim_mode trim_array
.ends core

* channel-to-reference ratio at the present operating point, against the
* design ratio N = 16 / (1 + IDIV/IREF). With RSET 8 units in parallel and
* RDIV 24 units in series, tapped 4 units up, IDIV/IREF = RSET / ((1 - k) RDIV).
.control
let ratio_units = (1 / 8) / ((1 - 4 / 24) * 24)
let ratio_n = 16 / (1 + ratio_units)
let ratio_mean = -(i(vo1) + i(vo2) + i(vo3) + i(vo4)) / 4
let ratio_error = 100 * (ratio_mean / (-i(vref) * ratio_n) - 1)
echo "ratio_n = $&ratio_n"
echo "ratio_error_pct = $&ratio_error"
.endc

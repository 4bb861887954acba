unit cap_cmim arrays, each group's capacitance to the top plate against its unit count

* The top plate is driven and every bottom plate is held at 0 V through its
* own source, whose current is the group's capacitance to the top plate
* alone. Parasitics of a bottom plate to VSS or to other groups carry none
* of it, as they carry no charge onto the top plate in the DAC or across a
* Miller capacitor.
vtop_s top_s 0 dc 0 ac 1
va_s a_s 0 0
vb_s b_s 0 0
xs top_s a_s b_s 0 cmim_array_s

vtop_m top_m 0 dc 0 ac 1
va_m a_m 0 0
vb_m b_m 0 0
xm top_m a_m b_m 0 cmim_array_m

vtop_l top_l 0 dc 0 ac 1
vc_l c_l 0 0
vb0_l b0_l 0 0
vb1_l b1_l 0 0
vb2_l b2_l 0 0
vb3_l b3_l 0 0
vb4_l b4_l 0 0
xl top_l c_l b0_l b1_l b2_l b3_l b4_l 0 cmim_array_l

.control
set num_threads=1
ac lin 1 1meg 1meg

* capacitance per unit of each group, in fF
let scale = 1e15 / (2 * pi * 1e6)
let a_s = abs(imag(i(va_s))) * scale / 2
let b_s = abs(imag(i(vb_s))) * scale / 2
let a_m = abs(imag(i(va_m))) * scale / 1
let b_m = abs(imag(i(vb_m))) * scale / 4
let c_l = abs(imag(i(vc_l))) * scale / 1
let b0_l = abs(imag(i(vb0_l))) * scale / 1
let b1_l = abs(imag(i(vb1_l))) * scale / 2
let b2_l = abs(imag(i(vb2_l))) * scale / 4
let b3_l = abs(imag(i(vb3_l))) * scale / 8
let b4_l = abs(imag(i(vb4_l))) * scale / 16

* each group against the first group of its cell
let error_s = 100 * abs(b_s / a_s - 1)
let error_m = 100 * abs(b_m / a_m - 1)
let error_l0 = 100 * abs(b0_l / c_l - 1)
let error_l1 = 100 * abs(b1_l / c_l - 1)
let error_l2 = 100 * abs(b2_l / c_l - 1)
let error_l3 = 100 * abs(b3_l / c_l - 1)
let error_l4 = 100 * abs(b4_l / c_l - 1)
let unit_ff = real(a_s)
echo "unit_ff = $&unit_ff"
echo "error_pct = $&error_s"
echo "error_pct = $&error_m"
echo "error_pct = $&error_l0"
echo "error_pct = $&error_l1"
echo "error_pct = $&error_l2"
echo "error_pct = $&error_l3"
echo "error_pct = $&error_l4"
echo "runs = 1"
.endc
.end

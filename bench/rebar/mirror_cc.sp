common-centroid mirrors, each output against n times reference, in triode

* library working point: gates at 1.6 V, every drain at 0.2 V
vg g 0 1.6
vref_s dref_s 0 0.2
va_s da_s 0 0.2
vb_s db_s 0 0.2
xs dref_s da_s db_s g 0 mirror_cc_s
vref_m dref_m 0 0.2
va_m da_m 0 0.2
vb_m db_m 0 0.2
vc_m dc_m 0 0.2
vd_m dd_m 0 0.2
xm dref_m da_m db_m dc_m dd_m g 0 mirror_cc_m
vref_l dref_l 0 0.2
va_l da_l 0 0.2
vb_l db_l 0 0.2
vc_l dc_l 0 0.2
vd_l dd_l 0 0.2
xl dref_l da_l db_l dc_l dd_l g 0 mirror_cc_l

.control
set num_threads=1
op
* one figure per output, so no worst case is picked here
let error_sa = 100 * abs(i(va_s) / (4 * i(vref_s)) - 1)
let signed_sa = 100 * (i(va_s) / (4 * i(vref_s)) - 1)
let error_sb = 100 * abs(i(vb_s) / (4 * i(vref_s)) - 1)
let signed_sb = 100 * (i(vb_s) / (4 * i(vref_s)) - 1)
let error_ma = 100 * abs(i(va_m) / (6 * i(vref_m)) - 1)
let signed_ma = 100 * (i(va_m) / (6 * i(vref_m)) - 1)
let error_mb = 100 * abs(i(vb_m) / (6 * i(vref_m)) - 1)
let signed_mb = 100 * (i(vb_m) / (6 * i(vref_m)) - 1)
let error_mc = 100 * abs(i(vc_m) / (6 * i(vref_m)) - 1)
let signed_mc = 100 * (i(vc_m) / (6 * i(vref_m)) - 1)
let error_md = 100 * abs(i(vd_m) / (6 * i(vref_m)) - 1)
let signed_md = 100 * (i(vd_m) / (6 * i(vref_m)) - 1)
let error_la = 100 * abs(i(va_l) / (16 * i(vref_l)) - 1)
let signed_la = 100 * (i(va_l) / (16 * i(vref_l)) - 1)
let error_lb = 100 * abs(i(vb_l) / (16 * i(vref_l)) - 1)
let signed_lb = 100 * (i(vb_l) / (16 * i(vref_l)) - 1)
let error_lc = 100 * abs(i(vc_l) / (16 * i(vref_l)) - 1)
let signed_lc = 100 * (i(vc_l) / (16 * i(vref_l)) - 1)
let error_ld = 100 * abs(i(vd_l) / (16 * i(vref_l)) - 1)
let signed_ld = 100 * (i(vd_l) / (16 * i(vref_l)) - 1)
echo "error_pct = $&error_sa"
echo "error_pct = $&error_sb"
echo "error_pct = $&error_ma"
echo "error_pct = $&error_mb"
echo "error_pct = $&error_mc"
echo "error_pct = $&error_md"
echo "error_pct = $&error_la"
echo "error_pct = $&error_lb"
echo "error_pct = $&error_lc"
echo "error_pct = $&error_ld"
* signed errors, for the record only
echo "signed_pct = $&signed_sa"
echo "signed_pct = $&signed_sb"
echo "signed_pct = $&signed_ma"
echo "signed_pct = $&signed_mb"
echo "signed_pct = $&signed_mc"
echo "signed_pct = $&signed_md"
echo "signed_pct = $&signed_la"
echo "signed_pct = $&signed_lb"
echo "signed_pct = $&signed_lc"
echo "signed_pct = $&signed_ld"
echo "runs = 1"
.endc
.end

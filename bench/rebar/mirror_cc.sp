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
vref_ws dref_ws 0 0.2
va_ws da_ws 0 0.2
vb_ws db_ws 0 0.2
xws dref_ws da_ws db_ws g 0 mirror_cc_w20_s
vref_wm dref_wm 0 0.2
va_wm da_wm 0 0.2
vb_wm db_wm 0 0.2
vc_wm dc_wm 0 0.2
vd_wm dd_wm 0 0.2
xwm dref_wm da_wm db_wm dc_wm dd_wm g 0 mirror_cc_w20_m
vref_wl dref_wl 0 0.2
va_wl da_wl 0 0.2
vb_wl db_wl 0 0.2
vc_wl dc_wl 0 0.2
vd_wl dd_wl 0 0.2
xwl dref_wl da_wl db_wl dc_wl dd_wl g 0 mirror_cc_w20_l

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
let error_wsa = 100 * abs(i(va_ws) / (4 * i(vref_ws)) - 1)
let signed_wsa = 100 * (i(va_ws) / (4 * i(vref_ws)) - 1)
let error_wsb = 100 * abs(i(vb_ws) / (4 * i(vref_ws)) - 1)
let signed_wsb = 100 * (i(vb_ws) / (4 * i(vref_ws)) - 1)
let error_wma = 100 * abs(i(va_wm) / (6 * i(vref_wm)) - 1)
let signed_wma = 100 * (i(va_wm) / (6 * i(vref_wm)) - 1)
let error_wmb = 100 * abs(i(vb_wm) / (6 * i(vref_wm)) - 1)
let signed_wmb = 100 * (i(vb_wm) / (6 * i(vref_wm)) - 1)
let error_wmc = 100 * abs(i(vc_wm) / (6 * i(vref_wm)) - 1)
let signed_wmc = 100 * (i(vc_wm) / (6 * i(vref_wm)) - 1)
let error_wmd = 100 * abs(i(vd_wm) / (6 * i(vref_wm)) - 1)
let signed_wmd = 100 * (i(vd_wm) / (6 * i(vref_wm)) - 1)
let error_wla = 100 * abs(i(va_wl) / (16 * i(vref_wl)) - 1)
let signed_wla = 100 * (i(va_wl) / (16 * i(vref_wl)) - 1)
let error_wlb = 100 * abs(i(vb_wl) / (16 * i(vref_wl)) - 1)
let signed_wlb = 100 * (i(vb_wl) / (16 * i(vref_wl)) - 1)
let error_wlc = 100 * abs(i(vc_wl) / (16 * i(vref_wl)) - 1)
let signed_wlc = 100 * (i(vc_wl) / (16 * i(vref_wl)) - 1)
let error_wld = 100 * abs(i(vd_wl) / (16 * i(vref_wl)) - 1)
let signed_wld = 100 * (i(vd_wl) / (16 * i(vref_wl)) - 1)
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
echo "error_pct = $&error_wsa"
echo "error_pct = $&error_wsb"
echo "error_pct = $&error_wma"
echo "error_pct = $&error_wmb"
echo "error_pct = $&error_wmc"
echo "error_pct = $&error_wmd"
echo "error_pct = $&error_wla"
echo "error_pct = $&error_wlb"
echo "error_pct = $&error_wlc"
echo "error_pct = $&error_wld"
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
echo "signed_pct = $&signed_wsa"
echo "signed_pct = $&signed_wsb"
echo "signed_pct = $&signed_wma"
echo "signed_pct = $&signed_wmb"
echo "signed_pct = $&signed_wmc"
echo "signed_pct = $&signed_wmd"
echo "signed_pct = $&signed_wla"
echo "signed_pct = $&signed_wlb"
echo "signed_pct = $&signed_wlc"
echo "signed_pct = $&signed_wld"
echo "runs = 1"
.endc
.end

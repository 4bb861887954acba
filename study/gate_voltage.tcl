set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]

set options [study::arguments {
    finger 10x2
    report build/study/gate_voltage.txt
    figures_file build/study/gate_voltage.figures
} $argv]
dict with options {}

set resistor {tt typ ss wcs ff bcs sf typ fs typ}
set corners {tt ss ff sf fs}
set temperatures {-40 27 125}
lassign [split $finger x] width length

# 16 units at VD = 0.2 V swept for 2 mA, then the reference finger and
# RSET at that VG give the loop factor from VG to XR. The drains are held,
# so the gate's AC current is the capacitance of 17 units.
proc deck {corner temperature resistor width length} {
    return "gate voltage for 2 mA, $corner $temperature C
.lib cornerMOShv.lib mos_$corner
.lib cornerRES.lib res_$resistor
.temp $temperature
vg g 0 dc 1.6 ac 1
vd d 0 0.2
vm d dm 0
x1 dm g 0 0 sg13_hv_nmos w=${width}u l=${length}u m=16
vmr d dr 0
xr dr g 0 0 sg13_hv_nmos w=${width}u l=${length}u
vxr xr 0 0.2
iset 0 xs 125u
xrset xs xr 0 rppd w=1u l=30.85u
.control
set num_threads=1
[study::gate_for_2ma 2.6]
echo point $corner $temperature
print v(g) i(vm) i(vmr) v(xs) @n.xr.nsg13_hv_nmos\[gm\] @n.xr.nsg13_hv_nmos\[gds\] @n.xr.nsg13_hv_nmos\[cgg\] @n.xr.nsg13_hv_nmos\[cgsol\] @n.xr.nsg13_hv_nmos\[cgdol\]
ac lin 1 1meg 1meg
let c_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
print c_ac
.endc
.end
"
}

set text "[study::command gate_voltage.tcl $argv]\n"
append text "VG for 2 mA through 16 units (sg13_hv_nmos W = $width um, L = $length um) at VD = 0.2 V\n"
append text "loop factor gm/(gds + 1/RSET) of the reference finger at that VG, RSET rppd 1 um x 30.85 um\n"
append text "gate capacitance of one unit at that VG with its drain at 0.2 V: the model's intrinsic cgg and the\n"
append text "1 MHz AC current of 17 units over 17, which adds the overlaps; line is 65 units (4 x 16 and the\n"
append text "reference) from the AC figure, without wiring\n\n"
append text [format "%-6s %5s %4s | %7s | %8s %7s %8s %8s | %6s | %7s %7s %7s\n" \
    corner T res VG I_ref_uA RSET_k gm_uS gds_uS loop cgg_fF ac_fF line_pF]
set figures "[study::command gate_voltage.tcl $argv]\n"
foreach corner $corners {
    foreach temperature $temperatures {
        set name gate_voltage_${finger}_${corner}_$temperature
        set lines [study::run $name [deck $corner $temperature [dict get $resistor $corner] $width $length]]
        lassign [study::points $lines] label values
        set vg [study::value $values v(g)]
        set current [study::value $values i(vm)]
        if {abs($current - 2e-3) > 2e-6} {study::fail "$name: $current A at VG = $vg"}
        set reference [study::value $values i(vmr)]
        set gm [study::value $values @n.xr.nsg13_hv_nmos\[gm\]]
        set gds [study::value $values @n.xr.nsg13_hv_nmos\[gds\]]
        set rset [expr {([study::value $values v(xs)] - 0.2) / 125e-6}]
        set loop [expr {$gm / ($gds + 1.0 / $rset)}]
        set cgg [study::value $values @n.xr.nsg13_hv_nmos\[cgg\]]
        set overlap [expr {[study::value $values @n.xr.nsg13_hv_nmos\[cgsol\]] + [study::value $values @n.xr.nsg13_hv_nmos\[cgdol\]]}]
        set unit_ac [expr {[study::value $values c_ac] / 17.0}]
        if {abs($unit_ac / ($cgg + $overlap) - 1.0) > 0.02} {
            study::fail "$name: AC gives $unit_ac F a unit, cgg and overlap [expr {$cgg + $overlap}] F"
        }
        append text [format "%-6s %5s %4s | %7.4f | %8.2f %7.3f %8.1f %8.1f | %6.3f | %7.1f %7.1f %7.2f\n" \
            $corner $temperature [dict get $resistor $corner] $vg [expr {$reference * 1e6}] \
            [expr {$rset / 1e3}] [expr {$gm * 1e6}] [expr {$gds * 1e6}] $loop \
            [expr {$cgg * 1e15}] [expr {$unit_ac * 1e15}] [expr {65 * $unit_ac * 1e12}]]
        append figures "vg.$corner.$temperature = $vg\n"
        append figures "loop.$corner.$temperature = $loop\n"
        append figures "gds_over_i.$corner.$temperature = [expr {$gds / $reference}]\n"
        append figures "line_capacitance.$corner.$temperature = [expr {65 * $unit_ac}]\n"
    }
}
study::report $report $text
study::write $figures_file $figures

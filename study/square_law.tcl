# equations 11 to 14 of the linear-region mirror paper (section 3.1)
# vgt is VG - Vt of the first device, dvt = Vt1 - Vt2, beta ratio taken as 1

namespace eval squarelaw {}

# eq 11
proc squarelaw::triode_current {beta vgt vds} {
    expr {0.5 * $beta * (2.0 * $vgt * $vds - $vds * $vds)}
}

# eq 12, kept whole; the paper prints the last term over vgt where the
# expansion of the square gives vgt squared, so the square is used here
proc squarelaw::saturation_ratio {vgt dvt} {
    expr {pow(1.0 + $dvt / $vgt, 2)}
}

# eq 13
proc squarelaw::saturation_ratio_linear {vgt dvt} {
    expr {1.0 + 2.0 * $dvt / $vgt}
}

# eq 14, exact form and the paper's first-order form
proc squarelaw::triode_ratio {vgt dvt vds} {
    expr {(2.0 * ($vgt + $dvt) * $vds - $vds * $vds) / (2.0 * $vgt * $vds - $vds * $vds)}
}

proc squarelaw::triode_ratio_linear {vgt dvt} {
    expr {1.0 + $dvt / $vgt}
}

# relative current change per volt of threshold shift
proc squarelaw::saturation_sensitivity {vgt} {
    expr {2.0 / $vgt}
}

proc squarelaw::triode_sensitivity {vgt vds} {
    expr {1.0 / ($vgt - $vds / 2.0)}
}

# saturated over triode sensitivity at equal gate drive
proc squarelaw::factor {vgt vds} {
    expr {2.0 * ($vgt - $vds / 2.0) / $vgt}
}

# sigma of a pair's current ratio, per unit, threshold and current factor
# terms of the kit's mismatch model (all lengths in um, sigmas as fractions)
proc squarelaw::pair_sigma {sensitivity w l {avt 0.007} {abeta 0.005} {dw 0.003} {dl 0.003}} {
    set area [expr {$w * $l}]
    set threshold [expr {$sensitivity * $avt / sqrt($area)}]
    set beta [expr {sqrt(pow($abeta, 2) / $area + pow($dw / $w, 2) + pow($dl / $l, 2))}]
    expr {sqrt(2.0) * hypot($threshold, $beta)}
}

# each variant is a list of {old new} pairs mapped onto the schematic netlist
set step::variants {
    baseline {}
    follow_pbias {
        "xswitch_n pbias kick VSS kick core VSS" "xswitch_n pbias kick core kick core VSS"
    }
    follow_vdd {
        "xswitch_n pbias kick VSS kick core VSS" "xswitch_n VDD kick core kick core VSS"
    }
    sense_vg {
        ".subckt sink4_bias pbias core kick enb vdd vss" ".subckt sink4_bias pbias core kick enb vdd vss sense"
        "xbias pbias core kick ENB VDD VSS sink4_bias" "xbias pbias core kick ENB VDD VSS sense sink4_bias"
        "xswitch_n pbias kick VSS kick core VSS" "xswitch_n pbias kick sense kick VG VSS"
    }
    sense_vg_hold {
        ".subckt sink4_bias pbias core kick enb vdd vss" ".subckt sink4_bias pbias core kick enb vdd vss sense"
        "xbias pbias core kick ENB VDD VSS sink4_bias" "xbias pbias core kick ENB VDD VSS sense sink4_bias
xhold1 G1 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold2 G2 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold3 G3 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold4 G4 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1"
        "xswitch_n pbias kick VSS kick core VSS" "xswitch_n pbias kick sense kick VG VSS"
    }
    sense_vg_slow {
        ".subckt sink4_bias pbias core kick enb vdd vss" ".subckt sink4_bias pbias core kick enb vdd vss sense"
        "xbias pbias core kick ENB VDD VSS sink4_bias" "xbias pbias core kick ENB VDD VSS sense sink4_bias"
        "xswitch_n pbias kick VSS kick core VSS" "xswitch_n pbias kick sense kick VG VSS"
        "XU2 DPULL GPULL SPULL VSS sg13_hv_nmos w=10u l=0.45u" "XU2 DPULL GPULL SPULL VSS sg13_hv_nmos w=3.5u l=14u"
    }
    sense_vg_hold_slow {
        ".subckt sink4_bias pbias core kick enb vdd vss" ".subckt sink4_bias pbias core kick enb vdd vss sense"
        "xbias pbias core kick ENB VDD VSS sink4_bias" "xbias pbias core kick ENB VDD VSS sense sink4_bias
xhold1 G1 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold2 G2 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold3 G3 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold4 G4 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1"
        "xswitch_n pbias kick VSS kick core VSS" "xswitch_n pbias kick sense kick VG VSS"
        "XU2 DPULL GPULL SPULL VSS sg13_hv_nmos w=10u l=0.45u" "XU2 DPULL GPULL SPULL VSS sg13_hv_nmos w=3.5u l=14u"
    }
}

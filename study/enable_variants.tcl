# each variant is a list of {old new} pairs mapped onto the schematic netlist
set kick_to_core {"xswitch_n pbias kick VSS kick core VSS" "xswitch_n pbias kick core kick core VSS"}
set kick_from_vdd {"xswitch_n pbias kick VSS kick core VSS" "xswitch_n VDD kick core kick core VSS"}

# the kick into sense, released by VG, with the cascode gates held or not
set sense_port {".subckt sink4_bias pbias core kick enb vdd vss" ".subckt sink4_bias pbias core kick enb vdd vss sense"}
set sense_switch {"xswitch_n pbias kick VSS kick core VSS" "xswitch_n pbias kick sense kick VG VSS"}
set sense_bias {"xbias pbias core kick ENB VDD VSS sink4_bias" "xbias pbias core kick ENB VDD VSS sense sink4_bias"}
set sense_bias_hold [list [lindex $sense_bias 0] "[lindex $sense_bias 1]
xhold1 G1 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold2 G2 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold3 G3 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xhold4 G4 kick VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1"]
set slow_pull {"XU2 DPULL GPULL SPULL VSS sg13_hv_nmos w=10u l=0.45u" "XU2 DPULL GPULL SPULL VSS sg13_hv_nmos w=3.5u l=14u"}

set step::variants [dict create \
    baseline {} \
    follow_pbias $kick_to_core \
    follow_vdd $kick_from_vdd \
    sense_vg [concat $sense_port $sense_bias $sense_switch] \
    sense_vg_hold [concat $sense_port $sense_bias_hold $sense_switch] \
    sense_vg_slow [concat $sense_port $sense_bias $sense_switch $slow_pull] \
    sense_vg_hold_slow [concat $sense_port $sense_bias_hold $sense_switch $slow_pull]]

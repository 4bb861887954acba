STUDY_FULL = build/study/full
STUDY_SHORT = build/study/short

.PHONY: study study-short

# one ngspice at a time, so the study never takes more than one core
study:
	STUDY_BUILD=$(STUDY_FULL) tclsh study/triode_mismatch.tcl -pairs 1000 -minimum 200 -report study/results/triode_mismatch.txt
	STUDY_BUILD=$(STUDY_FULL) tclsh study/gate_voltage.tcl -report study/results/gate_voltage.txt -figures_file $(STUDY_FULL)/gate_voltage.figures
	STUDY_BUILD=$(STUDY_FULL) tclsh study/gate_voltage.tcl -finger 20x4 -report study/results/gate_voltage_20x4.txt -figures_file $(STUDY_FULL)/gate_voltage_20x4.figures
	STUDY_BUILD=$(STUDY_FULL) tclsh study/cascode.tcl -report study/results/cascode.txt
	STUDY_BUILD=$(STUDY_FULL)/baseline tclsh study/amplifier.tcl -samples 400 -load "20u 10u" -report study/results/amplifier_baseline.txt -figures_file $(STUDY_FULL)/amplifier_baseline.figures
	STUDY_BUILD=$(STUDY_FULL) tclsh study/amplifier.tcl -samples 400 -report study/results/amplifier.txt -figures_file $(STUDY_FULL)/amplifier.figures
	STUDY_BUILD=$(STUDY_FULL)/baseline tclsh study/reference_finger.tcl -samples 400 -sizes 10x2 -gate_figures $(STUDY_FULL)/gate_voltage.figures -amplifier_figures $(STUDY_FULL)/amplifier_baseline.figures -report study/results/reference_finger_baseline.txt
	STUDY_BUILD=$(STUDY_FULL) tclsh study/reference_finger.tcl -samples 400 -gate_figures $(STUDY_FULL)/gate_voltage.figures -amplifier_figures $(STUDY_FULL)/amplifier.figures -report study/results/reference_finger.txt
	STUDY_BUILD=$(STUDY_FULL) tclsh study/bias.tcl -report study/results/bias.txt
	STUDY_BUILD=$(STUDY_FULL) tclsh study/startup.tcl -report study/results/startup.txt
	STUDY_BUILD=$(STUDY_FULL) tclsh study/enable_step.tcl -jobs 1 -variants "baseline follow_pbias follow_vdd sense_vg sense_vg_hold" -report study/results/enable_step.txt
	STUDY_BUILD=$(STUDY_FULL) tclsh study/enable_step.tcl -jobs 1 -variants "sense_vg_slow sense_vg_hold_slow" -corners ff -temperatures -40 -report study/results/enable_step_screen.txt
	STUDY_BUILD=$(STUDY_FULL) tclsh study/drain_voltage.tcl -report study/results/drain_voltage.txt

study-short:
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/triode_mismatch.tcl -pairs 100 -minimum 100 -report $(STUDY_SHORT)/triode_mismatch.txt
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/gate_voltage.tcl -report $(STUDY_SHORT)/gate_voltage.txt -figures_file $(STUDY_SHORT)/gate_voltage.figures
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/gate_voltage.tcl -finger 20x4 -report $(STUDY_SHORT)/gate_voltage_20x4.txt -figures_file $(STUDY_SHORT)/gate_voltage_20x4.figures
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/cascode.tcl -report $(STUDY_SHORT)/cascode.txt
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/amplifier.tcl -samples 40 -minimum 40 -report $(STUDY_SHORT)/amplifier.txt -figures_file $(STUDY_SHORT)/amplifier.figures
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/reference_finger.tcl -samples 40 -minimum 40 -sizes 10x2 -gate_figures $(STUDY_SHORT)/gate_voltage.figures -amplifier_figures $(STUDY_SHORT)/amplifier.figures -report $(STUDY_SHORT)/reference_finger.txt
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/bias.tcl -report $(STUDY_SHORT)/bias.txt
	STUDY_BUILD=$(STUDY_SHORT) tclsh study/startup.tcl -corners "ss -40 2.7" -report $(STUDY_SHORT)/startup.txt

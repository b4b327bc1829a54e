* cost of the extracted interp_array on the ladder: DC sweep at 5 mV

* models at tt, as signoff loads them
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include @ARRAY@
.include @LADDER@
.option seed=1
.temp 27
.param vdd=1.5
.options acct

* amplifier array on the ladder, biased as in the interp_array bench
xdut inp inn vrefp t1 t2 t3 t4 t5 t6 t7 t8 vrefn vba op01 op02 op03 op04 op05 op06 op07 op08 op09 op10 op11 op12 op13 op14 op15 on01 on02 on03 on04 on05 on06 on07 on08 on09 on10 on11 on12 on13 on14 on15 vdd 0 interp_array
xladder vrefp t1 t2 t3 t4 t5 t6 t7 t8 vrefn 0 ladder
Vdd vdd 0 {vdd}
Vcm cm 0 0.8
Vrefp vrefp 0 1.025
Vrefn vrefn 0 0.575
Vd vd 0 0
Einp inp cm vd 0 0.5
Einn cm inn vd 0 0.5
Iba vdd vba 250u

* the bench's 181-point sweep; under ngbehavior=hsa every point starts from a cold operating point
.dc vd -0.45 0.45 5m
.print dc v(op08) v(on08)
.end

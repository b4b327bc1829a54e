* interpolating amplifier linearity: @AMPLIFIER@ at @CORNER@
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_@FET@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_@RES@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_@CAP@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.include @AMPLIFIERS@
.temp @TEMP@

* supply and bias
* The bias current comes from ground, so that the supply current is the amplifier's alone.
VDD VDD 0 @VDD@
IBA 0 VBA 25u

* references at the common mode, so the threshold is at zero
VCM CM 0 0.8
VREFP REFP 0 0.8
VREFN REFN 0 0.8

* differential input, half on each side
VDIFF VD 0 DC 0 SIN(0 @AMPLITUDE@ @FREQUENCY@)
EINP INP CM VD 0 0.5
EINN INN CM VD 0 -0.5

XDUT INP INN REFP REFN OUTP OUTN VBA VDD 0 @AMPLIFIER@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
@ANALYSIS@
.endc
.end

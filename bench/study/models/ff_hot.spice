* ff_hot corner: ff FETs, high resistors, low capacitors, 125 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_low__lin.spice
.temp 125

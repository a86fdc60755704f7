* BOUND rectifier top level

.include bound_core.spice
.include bound_bias.spice
.include bound_por.spice
.include bound_ctrl.spice

.subckt bound_top INP INN VSTORE VDDC VSS EN TRIM1 TRIM0 PGOOD

* Power stage and comparators
xcore INP INN VSTORE VDDC VSS COMP_EN IB1 IB2 IB3 TRIM_T2 TRIM_T1 TRIM_T0 bound_core

* Reference
xbias VDDC VSS BIAS_EN IB1 IB2 IB3 BIAS_OK bound_bias

* Power-on detector
xpor VDDC VSS POR_OK bound_por

* Control
xctrl VDDC VSS EN POR_OK BIAS_OK TRIM1 TRIM0 COMP_EN BIAS_EN PGOOD TRIM_T2 TRIM_T1 TRIM_T0 bound_ctrl

.ends bound_top

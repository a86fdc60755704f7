* BOUND control logic

.subckt bound_ctrl VDDC VSS EN POR_OK BIAS_OK TRIM1 TRIM0 COMP_EN BIAS_EN PGOOD TRIM_T2 TRIM_T1 TRIM_T0

* Enables
xenable EN POR_OK BIAS_OK VSS VSS VDDC VDDC COMP_EN sky130_fd_sc_hd__and3_1
* POR_OK also gates the reference, so that a power-on cycle clears its start-up flag and BIAS_OK
xbias EN POR_OK VSS VSS VDDC VDDC BIAS_EN sky130_fd_sc_hd__and2_1
xpgood POR_OK VSS VSS VDDC VDDC PGOOD sky130_fd_sc_hd__buf_1

* Trim decode
xtrim0 TRIM0 VSS VSS VDDC VDDC TRIM_T0 sky130_fd_sc_hd__buf_1
xtrim1 TRIM1 TRIM0 VSS VSS VDDC VDDC TRIM_T1 sky130_fd_sc_hd__and2_1
xtrim2 TRIM0 TRIM1 VSS VSS VDDC VDDC TRIM_T2 sky130_fd_sc_hd__and2b_1

.ends bound_ctrl

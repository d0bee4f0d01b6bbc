* Op levels that the control and input checks read

.param vdda_level=1.8 bias_en_level=1.8 amp_rst_level=0 cm_rst_level=0 vcm_level=0.85
VDD vdda 0 {vdda_level}
VBE bias_en 0 {bias_en_level}
VRST amp_rst 0 {amp_rst_level}
VCMR cm_rst 0 {cm_rst_level}
VVCM vcm 0 {vcm_level}

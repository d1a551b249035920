* run at tt, 3.3 V, 27 C
.subckt segue_drive VDD VDDD VSS VIN VCM OUT IREF EN RANGE CLK READY
xseq CLK en_seq RANGE vdd_ok pu_l ready_seq vdds VSS sd_seq
.ends segue_drive
.subckt segue_drive_cosim VDD VDDD VSS VIN VCM OUT IREF EN RANGE CLK READY
xseq CLK en_seq RANGE vdd_ok pu_l ready_seq vdds VSS sd_seq_cosim
.ends segue_drive_cosim
.subckt sd_seq CLK EN RANGE VDD_OK PU READY VDDS VSS
X_31_ _11_ count_3 VDDS VSS sg13g2_inv_1
.ends sd_seq
.subckt sd_seq_cosim CLK EN RANGE VDD_OK PU READY VDDS VSS
xclk clk_buf CLK VDDS VSS sg13g2_buf_1
.ends sd_seq_cosim
xdut VDD VDDD 0 VIN VCM OUT IREF EN RANGE CLK READY segue_drive

* sd_seq_cosim: sd_seq's synthesised netlist run event-driven in Icarus, inside a shell of kit cells
.subckt sd_seq_cosim CLK EN RANGE VDD_OK PU RST_N CX_N PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM READY VDDS VSS
* INPUT CELLS
* The AND of EN and VDD_OK stays a kit cell, so the Verilog wrapper ties vdd_ok high.
xenable enable EN VDD_OK VDDS VSS sg13g2_and2_1
xclk clk_buf CLK VDDS VSS sg13g2_buf_1
xrange range_buf RANGE VDDS VSS sg13g2_buf_1

* LOGIC
* One threshold, so that no bridge passes X between two levels and a clock edge counts once.
* d_cosim's delay stands in for the flops' clock-to-output time.
ain [clk_buf enable range_buf] [clk_d enable_d range_d] seq_adc
alogic [clk_d enable_d range_d] [pu_d rstn_d cxn_d pain_d pacm_d pbin_d pbcm_d pcin_d pccm_d ready_d] null seq_logic
aout [pu_d rstn_d cxn_d pain_d pacm_d pbin_d pbcm_d pcin_d pccm_d ready_d]
+ [pu_a rstn_a cxn_a pain_a pacm_a pbin_a pbcm_a pcin_a pccm_a ready_a] seq_dac
.model seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sd_seq_cosim.vvp"] delay=1.5e-10
.model seq_dac dac_bridge(out_low=0 out_high={vddd} t_rise=1e-10 t_fall=1e-10)

* OUTPUT CELLS
xpu PU pu_a VDDS VSS sg13g2_buf_1
xrstn RST_N rstn_a VDDS VSS sg13g2_buf_1
xcxn CX_N cxn_a VDDS VSS sg13g2_buf_1
xpain PA_IN pain_a VDDS VSS sg13g2_buf_1
xpacm PA_CM pacm_a VDDS VSS sg13g2_buf_1
xpbin PB_IN pbin_a VDDS VSS sg13g2_buf_1
xpbcm PB_CM pbcm_a VDDS VSS sg13g2_buf_1
xpcin PC_IN pcin_a VDDS VSS sg13g2_buf_1
xpccm PC_CM pccm_a VDDS VSS sg13g2_buf_1
xready READY ready_a VDDS VSS sg13g2_buf_1
.ends sd_seq_cosim

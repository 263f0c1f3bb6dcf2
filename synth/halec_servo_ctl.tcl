# halec_servo_ctl to sky130_fd_sc_hd cells, a check of the module alone
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/servo
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/halec_servo_ctl.sv
hierarchy -check -top halec_servo_ctl
synth -top halec_servo_ctl -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
select -assert-none t:* t:sky130_fd_sc_hd__* %d

# clk_ref must reach exactly one gate, as in the sequencer
select -assert-count 1 w:clk_ref %co t:* %i

# Only the held code, its check copy and the comparator samples go without a reset (13), and the control
# state is cleared by en (10).
select -assert-count 13 t:sky130_fd_sc_hd__dfxtp_* t:sky130_fd_sc_hd__edfxtp_* %u
select -assert-count 10 w:en %co t:sky130_fd_sc_hd__dfrtp_* %i
select -assert-count 23 t:sky130_fd_sc_hd__*df*

tee -o $out/halec_servo_ctl.stat stat -liberty $liberty
write_verilog -noattr $out/halec_servo_ctl.v

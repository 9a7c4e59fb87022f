# Synthesise the wake sequencer

yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SEQ_OUT)

puts "synthesising rtl/wake_seq.sv against [file tail $lib]"
read_liberty -lib $lib
read_slang rtl/wake_seq.sv
hierarchy -check -top wake_seq
synth -top wake_seq -flatten

# map registers and logic to kit cells
dfflibmap -liberty $lib
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $lib

write_json $out/wake_seq.json
write_verilog -noattr $out/wake_seq.v

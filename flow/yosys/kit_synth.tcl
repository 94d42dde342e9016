# Synthesis of the static reference block onto the kit's sky130_fd_sc_hd (Liberty where it
# lies). Environment: RTL TOP LIB OUT. yosys -c kit_synth.tcl
yosys -import
read_verilog $::env(RTL)
synth -top $::env(TOP) -flatten
dfflibmap -liberty $::env(LIB)
abc -liberty $::env(LIB)
# Constant drivers from the kit's tie cells; no assign statements for OpenROAD.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
stat -liberty $::env(LIB)
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)

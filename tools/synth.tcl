yosys -import

# abc hangs where TMPDIR is long and TERM unset or dumb
file mkdir build/tmp
set ::env(TMPDIR) build/tmp
if {![info exists ::env(TERM)] || $::env(TERM) eq "dumb"} {
    set ::env(TERM) xterm
}

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_verilog -sv rtl/wake_seq.sv
synth -top wake_seq -flatten

# MAP TO KIT CELLS
# The low-power isolation cells are left out because they need their own rail.
dfflibmap -dont_use *lpflow* -liberty $liberty
abc -dont_use *lpflow* -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

file mkdir build/sequencer
write_verilog -noattr -noexpr -nodec build/sequencer/wake_seq.v

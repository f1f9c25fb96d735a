# Dewpa decoder synthesis to sky130_fd_sc_hd
yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/decoder/dewpa_decoder.v
file mkdir [file dirname $output]

# lint with slang, then read again with Yosys's own parser
# slang folds the asynchronous clear into each latch's data and enable, so its
# latches would map to plain latch cells behind gating logic. Yosys's parser
# keeps the clear as $adlatch, which maps to a reset latch.
read_slang rtl/dewpa_decoder.sv --top dewpa_decoder
design -reset
logger -nowarn "Latch inferred"
read_verilog -sv rtl/dewpa_decoder.sv
hierarchy -check -top dewpa_decoder
synth -top dewpa_decoder -flatten

# latches first, then logic
# The lpflow cells have extra supply pins and are kept out of the logic.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# constants from the tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge

# sleep would otherwise be a bare wire from pd, which a netlist of cells can't carry
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# checks
# Four reset latches, gated straight by gain_load and cleared straight by rst_n.
read_liberty -lib $liberty
select -assert-none t:* t:sky130_fd_sc_hd__* %d
select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__sdf* t:sky130_fd_sc_hd__edf*
select -assert-count 4 t:sky130_fd_sc_hd__dl*
select -assert-count 4 t:sky130_fd_sc_hd__dlrtp_1
select -assert-count 4 w:gain_load %x:+\[GATE\] t:sky130_fd_sc_hd__dlrtp_1 %i
select -assert-count 4 w:rst_n %x:+\[RESET_B\] t:sky130_fd_sc_hd__dlrtp_1 %i
select -assert-count 1 w:pd %x:+\[A\] t:sky130_fd_sc_hd__buf_1 %i
select -assert-count 1 w:pd %x:+\[A\] t:sky130_fd_sc_hd__*inv_* %i
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $output

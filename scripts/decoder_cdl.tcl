# Dewpa decoder netlist as a SPICE subcircuit of kit cells
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set netlist build/decoder/dewpa_decoder.v
set output build/decoder/dewpa_decoder.spice

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_verilog $netlist
link_design dewpa_decoder
set block [ord::get_db_block]

# cell supplies and bodies on the subcircuit's vdd and vss
add_global_connection -net vdd -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net vss -pin_pattern {^(VGND|VNB)$} -ground
global_connect
foreach name {vdd vss} {
    set port [odb::dbBTerm_create [$block findNet $name] $name]
    $port setIoType INOUT
}

# An open input or supply would turn into a floating node in ngspice, so we stop here.
foreach instance [$block getInsts] {
    foreach pin [$instance getITerms] {
        if {[$pin getNet] eq "NULL" && [[$pin getMTerm] getIoType] ne "OUTPUT"} {
            error "[$instance getName]/[[$pin getMTerm] getName] is not connected"
        }
    }
}

write_cdl -masters $kit/spice/sky130_fd_sc_hd.spice $output

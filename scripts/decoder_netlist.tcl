# errnull decoder SPICE netlist

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "decoder_netlist: PDK_ROOT is not set"
    exit 1
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set netlist build/errnull_decoder.v
set output build/errnull_decoder.spice
foreach path [list $kit/lef/sg13g2_tech.lef $kit/lef/sg13g2_stdcell.lef \
                  $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib $kit/cdl/sg13g2_stdcell.cdl $netlist] {
    if {![file exists $path]} {
        puts stderr "decoder_netlist: missing file $path"
        exit 1
    }
}

# read the synthesised gates
puts "decoder_netlist: reading $netlist"
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $netlist
link_design errnull_decoder

# The gate netlist has no supply ports, so add VDDD and VSS as ports before connecting the cells.
set block [ord::get_db_block]
foreach {name type} {VDDD POWER VSS GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    set port [odb::dbBTerm_create $net $name]
    $port setIoType INOUT
    $port setSigType $type
}
add_global_connection -net VDDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# check every cell pin
foreach instance [$block getInsts] {
    foreach pin [$instance getITerms] {
        if {[$pin getNet] eq "NULL"} {
            puts stderr "decoder_netlist: open pin [$instance getName]/[[$pin getMTerm] getName]"
            exit 1
        }
    }
}

# write with the kit's pin order
write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl $output
puts "decoder_netlist: wrote $output"

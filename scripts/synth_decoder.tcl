# errnull decoder synthesis

yosys -import

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "synth_decoder: PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
foreach path [list rtl/errnull_decoder.sv $liberty] {
    if {![file exists $path]} {
        puts stderr "synth_decoder: missing file $path"
        exit 1
    }
}
file mkdir build

# elaborate
puts "synth_decoder: reading rtl/errnull_decoder.sv"
read_liberty -lib $liberty
read_slang rtl/errnull_decoder.sv
hierarchy -check -top errnull_decoder
yosys proc

# TM_SHORT and TM_ATEST share one next-state function; keep keeps them as two flops
setattr -set keep 1 t:*dff*

# generic synthesis
puts "synth_decoder: synthesising"
synth -top errnull_decoder -flatten

# map to the kit cells
puts "synth_decoder: mapping to [file tail $liberty]"
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# checks
check -assert
stat -liberty $liberty

# netlist
write_verilog -noattr build/errnull_decoder.v
puts "synth_decoder: wrote build/errnull_decoder.v"

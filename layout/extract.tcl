# lna_core extraction with merged fingers

set build_dir [file join [file dirname [file normalize [info script]]] .. build layout]
cd $build_dir

# Read the core and flatten it. Extracted through its hierarchy, one finger
# takes the junction area of a whole net and the others none.
drc off
gds read lna_core.gds
load lna_core
select top cell
flatten lna_core_flat
load lna_core_flat
cellname delete lna_core
cellname rename lna_core_flat lna_core
select top cell

# Number the ports in the schematic's order
set index 1
foreach name {inp inn outp outn en iref vdd vss} {
    port $name index $index
    incr index
}

# Extract capacitance only and keep every capacitor
extract no resistance
extract all

# Merge parallel fingers into one device with M, so each keeps its width
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o lna_core.spice
puts "lna_core: wrote [file join [pwd] lna_core.spice]"
quit -noprompt

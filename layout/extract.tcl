# Magic entry of make pex: capacitance-only extraction of pa_core, parallel fingers merged
set gds $env(PEX_GDS)
set out $env(PEX_SPICE)

drc off
units microns
gds readonly true
gds read $gds
load pa_core
select top cell
flatten pa_core_flat
load pa_core_flat

extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o $out
quit -noprompt

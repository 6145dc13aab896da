# Capacitance-only extraction of the drawn core into $env(CORE_EXTRACT_DIR)/core.spice

crashbackups stop
drc off
cd $env(CORE_EXTRACT_DIR)
gds read $env(CORE_GDS)
load core
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o core.spice
quit -noprompt

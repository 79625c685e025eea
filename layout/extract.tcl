# rx_path extraction for simulation

crashbackups stop
drc off
# keep Magic's .ext files out of the source tree
cd build/layout
gds read rx_path.gds
load rx_path
select top cell
expand

# extract capacitance to ground and between nets, no resistance
extract do local
extract no resistance
extract do aliases
extract all

# write every finger as its own device; simnetlist.py merges them
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o rx_path.fingers.spice
quit -noprompt

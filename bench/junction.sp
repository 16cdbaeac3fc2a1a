Junction bench: drain capacitance of one device of each flavour, with and without junction areas
* ----------------------------------------------------------------------------
* junction.sp  Drain capacitance with and without junction areas
* ----------------------------------------------------------------------------
* junction.py writes the devices, each with its own drain source at 0.5 V of
* reverse bias and its gate, source and bulk at the off level.
.include junction_header.spice
.include junction_devices.spice

.control
ac lin 1 1e9 1e9
set wr_singlescale
set wr_vecnames
wrdata junction.dat all
echo junction_done
.endc
.end

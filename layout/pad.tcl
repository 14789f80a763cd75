# the kit's bond pad as its generator draws it, extracted to substrate for the default of cpad
crashbackups stop
drc off
units microns
snap internal

load portis_pad
box values 0 0 0 0
magic::gencell sg13g2::bondpad pad width 80 height 80 shape octagon depth 3
select clear
save portis_pad

extract style ngspice()
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt

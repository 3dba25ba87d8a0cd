# ------------------------------------------------------------------------------
# mim.tcl   a lone 14 um MIM, as Cf is drawn, for its extraction
# ------------------------------------------------------------------------------
drc off
units microns
snap user

set root [file normalize [file join [file dirname [info script]] .. ..]]
load mim -silent
units microns

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc w 14 l 14
select clear

# top plate on its metal 4, bottom plate on metal 3 between the plate and
# the generator's via column
box 7 7 7.3 7.3
label top FreeSans 0.3 0 0 0 c metal4
port make 1
box 14.4 7 14.6 7.2
label bottom FreeSans 0.3 0 0 0 c metal3
port make 2

gds write [file join $root build probes mim mim.gds]
quit -noprompt

* thimble top level

.subckt thimble inp inn out out_ret vdd gnd iref range
xinput inp inn bdp bdn refd gnd input_match
xcore bdp bdn dp dn bop bon cp cn vcas refd refo gnd core
xinter dp dn bop bon refo vdd gnd interstage
xoutput cp cn out out_ret vdd gnd gnd output_match
xbias vdd gnd iref range refd refo vcas bias
.ends thimble

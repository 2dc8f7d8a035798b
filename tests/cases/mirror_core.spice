* Core that places the blocks
.subckt checker_core in out y a ibias avdd avss
xamp in out nbias pbias avdd avss amp
xshift a y avdd avss shifter
xbias ibias nbias pbias avdd avss bias
xw_out out avss cparasitic c=20f
.ends checker_core

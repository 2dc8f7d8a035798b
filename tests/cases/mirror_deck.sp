* Mirror deck

.include ../design/checker_core.spice
.include supplies.inc

.control
set mirrors = ( xamp.x0.nsg13_hv_nmos )
.endc

.end

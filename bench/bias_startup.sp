* Bias start-up: power-down release to every mirror output within 2 percent

.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
vcm cm 0 1.65
vcommon c cm 0
vhalf_1 s1 c 0
vhalf_2 c s2 0

* MACRO
* pd_b released at 1 us with a 1 ns edge, after a microsecond in power-down
vpd pd_b 0 pwl(0 0 1u 0 1.001u {dvdd})
xdut v1 v2 vref ibias fb tap_g2 fb tap_g8 pd_b 0 0 hi lo range avdd 0 dvdd 0 checker_core
xload_hi hi 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
* MIRROR OUTPUTS
* Every device whose gate is nbias or pbias, in every block fed by the bias. The list below is
* the schematic's. scripts/mirrors.tcl replaces it with the devices of the netlist in hand,
* since a drawn block's extraction names and splits them differently.
set mirrors = ( xdda.xmta.nsg13_hv_nmos xdda.xmtb.nsg13_hv_nmos xdda.xm6.nsg13_hv_nmos xfdta.xmb1.nsg13_hv_pmos xfdta.xmb2.nsg13_hv_pmos xfdta.xmt.nsg13_hv_nmos xrectifier.xmr0.nsg13_hv_pmos xrectifier.xmib1.nsg13_hv_pmos xrectifier.xmib2.nsg13_hv_pmos xrectifier.xmis.nsg13_hv_nmos xrectifier.xmibh.nsg13_hv_pmos xrectifier.xmibl.nsg13_hv_pmos xwindow.xmb.nsg13_hv_nmos )
save v(pd_b) v(dvdd)
foreach device $mirrors
  save @n.xdut.{$device}[ids]
end
tran 1n 4u 0 5n
let half = v(dvdd)[0]/2
set logic_half = $&half
meas tran t_release when v(pd_b)=$logic_half rise=1
set release = $&t_release

foreach device $mirrors
  let current = @n.xdut.{$device}[ids]
  meas tran final avg current from=3.5u to=4u
  let error = abs(current/final - 1)
  meas tran t_in when error=0.02 cross=last
  let t_settle_ns = (t_in - $release)*1e9
  echo $device
  print t_settle_ns
end
.endc

.end

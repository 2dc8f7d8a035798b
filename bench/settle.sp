* Settling of each analog block after power-down release, at three differences

.include ../design/checker_core.spice
.include supplies.inc

* INPUTS
* One macro for each difference, vc = 0. Each has its own host sources, so that the three
* are independent; the first takes the sources of supplies.inc.
vcm cm 0 1.65
vhalf_1 s1 cm 0
vhalf_2 cm s2 0

vd4_1 s1_4 cm 0.2
vd4_2 cm s2_4 0.2
rsource_1_4 s1_4 v1_4 1k
rsource_2_4 s2_4 v2_4 1k
rsource_ref_4 sref vref_4 1k
xload_v1_4 v1_4 0 cparasitic c=200f
xload_v2_4 v2_4 0 cparasitic c=200f
xload_vref_4 vref_4 0 cparasitic c=200f
bibias4 avdd ibias4 i=10u*tanh(max(v(avdd,ibias4),0)/0.2)
rhost4 avdd ibias4 10meg

vd8_1 s1_8 cm 0.4
vd8_2 cm s2_8 0.4
rsource_1_8 s1_8 v1_8 1k
rsource_2_8 s2_8 v2_8 1k
rsource_ref_8 sref vref_8 1k
xload_v1_8 v1_8 0 cparasitic c=200f
xload_v2_8 v2_8 0 cparasitic c=200f
xload_vref_8 vref_8 0 cparasitic c=200f
bibias8 avdd ibias8 i=10u*tanh(max(v(avdd,ibias8),0)/0.2)
rhost8 avdd ibias8 10meg

* MACROS
* pd_b released at 1 us with a 1 ns edge, after a microsecond in power-down
vpd pd_b 0 pwl(0 0 1u 0 1.001u {dvdd})
xdut0 v1 v2 vref ibias fb0 tap_g2_0 fb0 tap_g8_0 pd_b 0 0 hi0 lo0 range0 avdd 0 dvdd 0 checker_core
xdut4 v1_4 v2_4 vref_4 ibias4 fb4 tap_g2_4 fb4 tap_g8_4 pd_b 0 0 hi4 lo4 range4 avdd 0 dvdd 0 checker_core
xdut8 v1_8 v2_8 vref_8 ibias8 fb8 tap_g2_8 fb8 tap_g8_8 pd_b 0 0 hi8 lo8 range8 avdd 0 dvdd 0 checker_core
xload_hi0 hi0 0 cparasitic c=20f
xload_lo0 lo0 0 cparasitic c=20f
xload_hi4 hi4 0 cparasitic c=20f
xload_lo4 lo4 0 cparasitic c=20f
xload_hi8 hi8 0 cparasitic c=20f
xload_lo8 lo8 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
* BLOCK OUTPUTS
* Each node with its band, about 1 mV at the pins or 2 % of a mirror current: nbias and
* pbias (bias), the FDTA's four output nodes, vc_hi and vc_lo (rectifier, k/3 of about 0.77
* to the pins), vc0 and vrep (window), each 2 mV, and vw - vrep (DDA, gain 3) 3 mV. vw is
* taken against vrep, since the decision is.
set nodes = ( nbias pbias ia_p ia_n ib_p ib_n vc_hi vc_lo vc0 vrep )
save v(pd_b) v(dvdd)
foreach case 0 4 8
  save v(xdut{$case}.vw)
  foreach node $nodes
    save v(xdut{$case}.{$node})
  end
end
tran 1n 4u 0 5n
let half = v(dvdd)[0]/2
set logic_half = $&half
meas tran t_release when v(pd_b)=$logic_half rise=1
set release = $&t_release

* SETTLING TIMES
* The last time each node lies outside its band about its mean over the last 0.5 us. A
* node that never leaves the band after release has settled at release. Each node has
* measures of its own name, so that one that fails leaves nothing to print.
foreach case 0 4 8
  set index = 0
  foreach node vw $nodes
    let next = $index + 1
    set index = $&next
    let wave = v(xdut{$case}.{$node})
    let band = 2m
    if $index = 1
      let wave = wave - v(xdut{$case}.vrep)
      let band = 3m
    end
    meas tran final_{$case}_{$node} avg wave from=3.5u to=4u
    let error = abs(wave - final_{$case}_{$node})
    meas tran worst_{$case}_{$node} max error from=$release to=4u
    let worst = worst_{$case}_{$node}
    if worst gt band
      meas tran t_in_{$case}_{$node} when error=band cross=last
      let t_settle_ns = (t_in_{$case}_{$node} - $release)*1e9
    else
      let t_settle_ns = 0
    end
    echo vd 0.$case V, $node
    print t_settle_ns
  end
end
.endc

.end

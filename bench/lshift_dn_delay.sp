* Down level shifter delay, driven like the window's output stage

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* DRIVER
* The window's output inverter on avdd, its input switched with 1 ns edges, and the hi_hv wire
vdrive a 0 pulse({vdd} 0 200n 1n 1n 300n 600n)
xdrive_p in_hv a avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
xdrive_n in_hv a 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xw_in in_hv 0 cparasitic c=20f

* SHIFTER
* One standard-cell input and a short wire on out
xdut in_hv out avdd 0 dvdd 0 lshift_dn
xload out 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(in_hv) v(out) v(avdd) v(dvdd) i(vdvdd)
tran 0.1n 1.4u 0 0.2n
let half_hv = v(avdd)[0]/2
let half_lv = v(dvdd)[0]/2
set hv = $&half_hv
set lv = $&half_lv

* DELAYS
* The edges of the second cycle, after the first has cleared the start
meas tran t_rise trig v(in_hv) val=$hv td=700n rise=1 targ v(out) val=$lv td=700n rise=1
meas tran t_fall trig v(in_hv) val=$hv td=700n fall=1 targ v(out) val=$lv td=700n fall=1
let rise_ns = t_rise*1e9
let fall_ns = t_fall*1e9
print rise_ns fall_ns
let delay_ns = rise_ns
if fall_ns gt rise_ns
  let delay_ns = fall_ns
end
print delay_ns

* STATIC CURRENT
* dvdd current with out high and with out low, well after each edge
meas tran idle_high avg i(vdvdd) from=1.0u to=1.1u
meas tran idle_low avg i(vdvdd) from=1.3u to=1.4u
let idle_high_na = -idle_high*1e9
let idle_low_na = -idle_low*1e9
print idle_high_na idle_low_na
.endc

.end

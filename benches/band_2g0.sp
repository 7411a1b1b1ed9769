* band_2g0 -- Susqen with its centre trimmed to 2.0 GHz: the trim, then gain, peak error,
* rejection at both 200 MHz offsets, S11, NF (.noise), supply current and the next Q code's
* decay (the specification's rows gain, peak, rej_lo, rej_hi, nf, stable, supply_current, s11),
* and the band end's margin inside the reach (reach_margin_mhz, word 0's peak less 2.0 GHz)
.param ftarget=2.0e9 bamp=1m
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
vgen gen gmid dc 0 ac 1 sin(0 {bamp} {ftarget} 5n 0)
vgen2 gmid 0 dc 0 sin(0 {-bamp} {ftarget} {5n + 19/ftarget} 0)
.csparam ftarget = {ftarget}
.control
let tr_full = 1
* reach margin (word 0's peak less 2.0 GHz, at the trimmed q)
let bd_rword = 0
let bd_rsign = 1
.endc
.include benches/lib/trim.sp
.include benches/lib/band.sp
.end

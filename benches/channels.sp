* channels -- Susqen trimmed to three centres inside the band, 1.85, 1.90 and 1.95 GHz (AC only)
* Per channel: the trimmed word and q, the gain, the peak error and the rejection at both 200 MHz
* offsets; over the three, the worst peak error (channel_peak_mhz) and the worst rejection
* (channel_rej_db).
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
vgen gen 0 dc 0 ac 1
.control
let ch_peak = 0
let ch_rej = 1e3
let ftarget = 1.85e9
let tr_full = 1
.endc
.include benches/lib/trim.sp
.include benches/lib/chan1.sp
.control
setplot const
let ftarget = 1.90e9
.endc
.include benches/lib/trim.sp
.include benches/lib/chan1.sp
.control
setplot const
let ftarget = 1.95e9
.endc
.include benches/lib/trim.sp
.include benches/lib/chan1.sp
.control
echo "channel_peak_mhz = $&ch_peak"
echo "channel_rej_db = $&ch_rej"
.endc
.end

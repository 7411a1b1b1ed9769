* hold -- Susqen trimmed once at 27 C and judged at the corner's own temperature (the
* project's rows hold_rej, hold_peak, hold_stable; design review R29 and R36). At the corner's
* process and supply, for each band (1.8 and 2.0 GHz): the trim at 27 C, then, at the same
* codes and the corner's temperature, the rejection at both 200 MHz offsets, the peak error
* and the next Q code's ring (benches/lib/hold1.sp; measure/sqnmeas.py hold takes the worse
* band). The temperature moves inside the run with `option temp`, which re-evaluates the
* kit's MOS and resistor models as `.temp` does (tests/test_option_temp.py), so both halves
* share one netlist and nothing else.
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
* the burst for the next code's ring (the band benches' 19 cycles at 1 mV), retuned per band
vgen gen gmid dc 0 ac 1 sin(0 1m 1.8e9 5n 0)
vgen2 gmid 0 dc 0 sin(0 -1m 1.8e9 15.556n 0)
.control
* the corner's temperature, as the header's .temp set it, before the trim moves it
set hd_tc = $temp
let ftarget = 1.8e9
set hd_sfx = "1g8"
.endc
.include benches/lib/hold1.sp
.control
setplot const
let ftarget = 2.0e9
set hd_sfx = "2g0"
.endc
.include benches/lib/hold1.sp
.end

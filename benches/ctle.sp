* CTLE cascade at the highest code: boost and ringing kicks

* Kicks and boost code, set in the control block one run at a time
.param input_step=0 supply_step=0 boost_on=1
.param kick_at=20p kick_edge=15p

* Supplies through grid resistances, the CTLE's stepped for the supply kick
Vctle vctle_src 0 pwl(0 {vdd} {kick_at} {vdd} {kick_at+kick_edge} {vdd+supply_step})
Rctle vctle_src vdd_ctle 0.5 $ on-chip grid, no package inductance to ring on its own
Vsum vsum_src 0 {vdd}
Rsum vsum_src vdd_sum 0.5 $ as Rctle
Vbias vbias_src 0 {vdd}
Rbias vbias_src vdd_bias 0.5 $ as Rctle
Vhi hi 0 {vdd} $ logic high for code pins and tap gates
Vlo lo 0 0

* Spreads of the run's passives, printed with the figures
Vspread spread 0 {lscale}
Vrspread rspread 0 {rscale}
Vcspread cspread 0 {cscale}
Vwspread wspread 0 {cwire*1e15}

* Bias from a bench current source
Ibias 0 ibias 100u
Xbias ibias nbias vcm vdd_bias 0 rx_bias
Cdec vcm 0 {4p*cscale} $ the centre tap's decoupling in rx_term

* Line and termination: a 50 ohm source and 50 ohm from each gate to rx_bias's vcm as in
* rx_term, with its 80 fF of secondary ESD. The source sits on vcm, where the lane's coupling
* capacitors leave the line's far end, because 100 nF in the deck stalls the supply kick's time
* step. The gates take half the source's swing, so the kick is doubled at the source.
Vin_p ins_p vcm dc 0 ac 0.5 pwl(0 0 {kick_at} 0 {kick_at+kick_edge} {input_step*(1+1/rscale)/2})
Vin_n ins_n vcm dc 0 ac 0.5 180 pwl(0 0 {kick_at} 0 {kick_at+kick_edge} {-input_step*(1+1/rscale)/2})
Rsrc_p ins_p in_p 50
Rsrc_n ins_n in_n 50
Rterm_p in_p vcm {50*rscale}
Rterm_n in_n vcm {50*rscale}
Cin_p in_p 0 {80f*cscale}
Cin_n in_n 0 {80f*cscale}

* Boost code, 15 or 0
Vb3 boost3 0 {vdd*boost_on}
Vb2 boost2 0 {vdd*boost_on}
Vb1 boost1 0 {vdd*boost_on}
Vb0 boost0 0 {vdd*boost_on}

* Two CTLE stages
Xctle1 in_p in_n mid_p mid_n boost3 boost2 boost1 boost0 nbias vdd_ctle 0 rx_ctle
Xctle2 mid_p mid_n out_p out_n boost3 boost2 boost1 boost0 nbias vdd_ctle 0 rx_ctle

* Both summers as in rx_dfe, cal low, tap gates held, rx_h1dac at code 16
Vcal cal 0 0
Xsum_even out_p out_n lo hi cal sume_p sume_n ih1_even nbias vdd_sum 0 rx_summer
Xsum_odd out_p out_n hi lo cal sumo_p sumo_n ih1_odd nbias vdd_sum 0 rx_summer
Xh1dac hi lo lo lo lo nbias ih1_even ih1_odd 0 rx_h1dac

.control
set wr_singlescale
set wr_vecnames

op
let inductor_spread = v(spread)
let resistor_spread = v(rspread)
let capacitor_spread = v(cspread)
let wire_load_ff = v(wspread)
print inductor_spread resistor_spread capacitor_spread wire_load_ff

* Gain from the first stage's gates on a 100 MHz grid, index 59 at 6 GHz
ac lin 200 100e6 20e9
let gain1 = mag((v(mid_p)-v(mid_n))/(v(in_p)-v(in_n)))
let gain2 = mag((v(out_p)-v(out_n))/(v(mid_p)-v(mid_n)))
let gain = mag((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
let freq = real(frequency)

* Gain near DC
ac lin 2 1e3 2e3
let dc1 = mag((v(mid_p)-v(mid_n))/(v(in_p)-v(in_n)))
let dc2 = mag((v(out_p)-v(out_n))/(v(mid_p)-v(mid_n)))
let dc = mag((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))

* Boost figures
setplot ac1
let boost_db = 20*log10(gain[59]/ac2.dc)
let boost1_db = 20*log10(gain1[59]/ac2.dc1)
let boost2_db = 20*log10(gain2[59]/ac2.dc2)
let dc_gain_db = 20*log10(ac2.dc)
let peak_ghz = vecmax(freq*(gain ge vecmax(gain)))/1e9
print boost_db boost1_db boost2_db dc_gain_db peak_ghz

* Differential kick at code 15
alterparam input_step=10m
reset
tran 0.5p 3n 0 1p
let ctle1_diff = v(mid_p)-v(mid_n)
let ctle2_diff = v(out_p)-v(out_n)
wrdata ring_diff_code15.dat ctle1_diff ctle2_diff

* Differential kick at code 0, where no boost overshoot hides the loads' own ringing
alterparam boost_on=0
reset
tran 0.5p 3n 0 1p
let ctle1_diff = v(mid_p)-v(mid_n)
let ctle2_diff = v(out_p)-v(out_n)
wrdata ring_diff_code0.dat ctle1_diff ctle2_diff

* Supply kick at code 15
alterparam input_step=0
alterparam supply_step=20m
alterparam boost_on=1
reset
tran 0.5p 3n 0 1p
let ctle1_cm = (v(mid_p)+v(mid_n))/2
let ctle2_cm = (v(out_p)+v(out_n))/2
wrdata ring_supply.dat ctle1_cm ctle2_cm

shell python3 $ROOT/benches/ring.py --record-cpu ngspice_cpu.txt
echo tuba-run-complete
.endc
.end

* Termination and CTLE cascade: return loss and ringing kicks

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

* Transmitter, 2 x 50 ohm with its 150 fF pads, AC coupled as in the lane
* Vpad_p and Vpad_n carry the pad currents for the input impedance.
Vtx_p txs_p 0 dc 0.4 ac 0.5 pwl(0 0.4 {kick_at} 0.4 {kick_at+kick_edge} {0.4+input_step/2})
Vtx_n txs_n 0 dc 0.4 ac 0.5 180 pwl(0 0.4 {kick_at} 0.4 {kick_at+kick_edge} {0.4-input_step/2})
Rtx_p txs_p tx_p 50
Rtx_n txs_n tx_n 50
Ctx_p tx_p 0 150f
Ctx_n tx_n 0 150f
Cac_p tx_p ac_p 100n
Cac_n tx_n ac_n 100n
Vpad_p ac_p pad_p 0
Vpad_n ac_n pad_n 0

* Termination, centre tap on rx_bias's vcm
Xterm pad_p pad_n in_p in_n vcm 0 rx_term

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

* Differential return loss against 100 ohm on a 100 MHz grid, index 59 at 6 GHz and 89 at 9 GHz
* The gate load moves with the boost code by up to 1.5 dB of return loss, and either end of the
* code can be the worse, so codes 15 and 0 both run and the worse is printed.
ac lin 90 100e6 9e9
let zin = (v(pad_p)-v(pad_n))/((i(vpad_p)-i(vpad_n))/2)
let gamma_db = db((zin-100)/(zin+100))
let rl_code15_db = vecmax(gamma_db[0,59])
let rl_9g_code15_db = vecmax(gamma_db)
alterparam boost_on=0
reset
ac lin 90 100e6 9e9
let zin = (v(pad_p)-v(pad_n))/((i(vpad_p)-i(vpad_n))/2)
let gamma_db = db((zin-100)/(zin+100))
let rl_code0_db = vecmax(gamma_db[0,59])
let rl_9g_code0_db = vecmax(gamma_db)
let rl_code15_db = ac1.rl_code15_db
let rl_9g_code15_db = ac1.rl_9g_code15_db
print rl_code15_db rl_9g_code15_db rl_code0_db rl_9g_code0_db

* Worst of the two codes
let rl_db = rl_code0_db
if rl_code15_db > rl_db
  let rl_db = rl_code15_db
end
let rl_9g_db = rl_9g_code0_db
if rl_9g_code15_db > rl_9g_db
  let rl_9g_db = rl_9g_code15_db
end
print rl_db rl_9g_db

* Differential kick at code 0, where no boost overshoot hides the loads' own ringing
alterparam input_step=10m
reset
tran 0.5p 3n 0 1p
let ctle1_diff = v(mid_p)-v(mid_n)
let ctle2_diff = v(out_p)-v(out_n)
wrdata ring_diff_code0.dat ctle1_diff ctle2_diff

* Differential kick at code 15
alterparam boost_on=1
reset
tran 0.5p 3n 0 1p
let ctle1_diff = v(mid_p)-v(mid_n)
let ctle2_diff = v(out_p)-v(out_n)
wrdata ring_diff_code15.dat ctle1_diff ctle2_diff

* Supply kick at code 15
alterparam input_step=0
alterparam supply_step=20m
reset
tran 0.5p 3n 0 1p
let ctle1_cm = (v(mid_p)+v(mid_n))/2
let ctle2_cm = (v(out_p)+v(out_n))/2
wrdata ring_supply.dat ctle1_cm ctle2_cm

shell python3 $ROOT/benches/ring.py --record-cpu ngspice_cpu.txt
echo tuba-run-complete
.endc
.end

comparator offset, kickback and decision time on its real input loads

.include ../spice/wire_loads.spice

.param vdd=1.2 vref=0.5
.param period=1u searches=12 first_step=8m move_time=20n state_cap=1n
.param repeat_step=25u overdrive=1.56m

* a decision near the trip point needs node voltages good to a few microvolts, and a
* latch that resolves inside one long time step can land on either side
.option reltol=1e-5 trtol=1

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* clock through a kit buffer, rising at (k + 1/2) period, held low after decision 20
vclock clock_source 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
vrun run 0 pwl(0 1 {21.25*period} 1 {21.25*period+5n} 0)
bclock clock_gated 0 v=v(clock_source)*v(run)
xclock clk clock_gated vdig 0 sg13g2_buf_1

* input switches open 50 ns before each rising clock and close 20 ns after its fall.
* They stay open from decision 16 to decision 17, so that its kickback stays on the inputs.
vopen open 0 pulse(0 1 {period/2-50n} 2n 2n {period/2+68n} {period})
vkeep keep 0 pwl(0 0 {16.9*period} 0 {16.9*period+2n} 1 {17.6*period} 1 {17.6*period+2n} 0)
bgate gate 0 v=vdd*(1-max(v(open),v(keep)))

* search state
* The differential input is held on an ideal capacitor and moved by a current pulse in each
* reset. Decisions 0 to 11 halve a step from first_step, and the later moves are fixed.
vwindow window 0 pulse(0 1 {period+50n} 1n 1n {move_time-1n} {period})
vsearching searching 0 pwl(0 1 {(searches+0.5)*period} 1 {(searches+0.5)*period+5n} 0)
bsearch 0 state i=state_cap*v(window)*v(searching)*(v(out) > vdd/2 ? -1 : 1)*first_step*pow(2, 1-floor(time/period))/move_time
bmove 0 state i=state_cap*v(window)*v(move)/move_time
cstate state 0 {state_cap}
rstate state 0 1e15

* fixed moves
* Two repeated points at -repeat_step and +repeat_step, the kickback decision at the trip
* point, then -overdrive, +overdrive and -overdrive for the decision time.
vmove move 0 pwl(0 0
+ {12*period} 0 {12*period+10n} {-repeat_step} {12*period+90n} {-repeat_step} {12*period+100n} 0
+ {13*period} 0 {13*period+10n} {2*repeat_step} {13*period+90n} {2*repeat_step} {13*period+100n} 0
+ {14*period} 0 {14*period+10n} {-2*repeat_step} {14*period+90n} {-2*repeat_step} {14*period+100n} 0
+ {15*period} 0 {15*period+10n} {2*repeat_step} {15*period+90n} {2*repeat_step} {15*period+100n} 0
+ {16*period} 0 {16*period+10n} {-repeat_step} {16*period+90n} {-repeat_step} {16*period+100n} 0
+ {18*period} 0 {18*period+10n} {-overdrive} {18*period+90n} {-overdrive} {18*period+100n} 0
+ {19*period} 0 {19*period+10n} {2*overdrive} {19*period+90n} {2*overdrive} {19*period+100n} 0
+ {20*period} 0 {20*period+10n} {-2*overdrive} {20*period+90n} {-2*overdrive} {20*period+100n} 0)

* drives, the top plate about the common mode and the hold node on it
bdrive drive 0 v=0.8*vref+v(state)
vcm vcm 0 {0.8*vref}
xswitch_p drive gate inp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_m vcm gate inm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loads, the dac array at trial code 128 and the hold capacitor with their wires
vrefp vrefp 0 {1.6*vref}
xdac inp vrefp 0 0 0 0 0 0 0 0 0 dac_array
xhold inm 0 hold_cap
xwire inp inm vrefp vcm vcm vrefp 0 0 0 0 0 0 0 0 0 wire_loads

xdut clk inp inm out vdd 0 comparator
xout out 0 cparasitic c=5f

.control
* the times below take period as 1 us
save v(vdd) v(clk) v(out) v(inp) v(inm) i(vdd)
tran 5n 23u 0 20n

let supply = v(vdd)
let half = supply[0] / 2
let vdiff = v(inp) - v(inm)
let vmean = (v(inp) + v(inm)) / 2

* input just before each rising clock, and the decision at the end of its evaluation
let inputs = vector(21)
let decided = vector(21)
let k = 0
while k lt 21
  let sample_time = (k + 0.5) * 1u - 1n
  let read_time = (k + 1) * 1u - 10n
  meas tran input_at find vdiff at=$&sample_time
  meas tran out_at find v(out) at=$&read_time
  let inputs[k] = input_at
  let decided[k] = out_at gt half
  let k = k + 1
end

* trip point: midway between the highest input read low and the lowest read high
let low = -1
let high = 1
let k = 0
while k lt 16
  if decided[k] eq 0
    if inputs[k] gt low
      let low = inputs[k]
    end
  else
    if inputs[k] lt high
      let high = inputs[k]
    end
  end
  let k = k + 1
end
let offset_mv = (low + high) / 2 * 1e3
let resolution_uv = (high - low) * 1e6
let repeat_ok = (decided[12] eq decided[14]) and (decided[13] eq decided[15]) and (decided[12] eq 0) and (decided[13] eq 1) and (low lt high)

* kickback of decision 16, on floating inputs: at the end of its evaluation and after its reset
meas tran end_eval find vdiff at=16.99u
meas tran mean_before find vmean at=16.499u
meas tran mean_end find vmean at=16.99u
let kickback_mv = (inputs[17] - inputs[16]) * 1e3
let kickback_eval_mv = (end_eval - inputs[16]) * 1e3
let kickback_common_mv = (mean_end - mean_before) * 1e3

* decision time at the overdrive, the slower of a rising (19) and a falling (20) output
meas tran clock_up when v(clk)=$&half rise=1 td=19.4u
meas tran out_up when v(out)=$&half rise=1 td=19.4u
meas tran clock_down when v(clk)=$&half rise=1 td=20.4u
meas tran out_down when v(out)=$&half fall=1 td=20.4u
let decision_ns = (out_up - clock_up) * 1e9
if (out_down - clock_down) gt (out_up - clock_up)
  let decision_ns = (out_down - clock_down) * 1e9
end
let overdrive_mv = (inputs[19] - (low + high) / 2) * 1e3

* energy of decision 19 with its reset, and the supply current with the clock held low
meas tran charge integ i(vdd) from=19.495u to=20.495u
meas tran idle avg i(vdd) from=22.5u to=23u
let energy_fj = -charge * 2 * half * 1e15
let leakage_na = -idle * 1e9

* a comparator that decides after the read, or a cycle late, still lets the search
* settle somewhere, but it gets the overdrive decisions 18 to 20 wrong
let in_time = (decided[18] eq 0) and (decided[19] eq 1) and (decided[20] eq 0)
if (low gt -1) and (high lt 1) and in_time
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv = failed"
end
echo "resolution_uv = $&resolution_uv"
echo "repeat_ok = $&repeat_ok"
echo "kickback_mv = $&kickback_mv"
echo "kickback_eval_mv = $&kickback_eval_mv"
echo "kickback_common_mv = $&kickback_common_mv"
echo "decision_ns = $&decision_ns"
echo "overdrive_mv = $&overdrive_mv"
echo "energy_fj = $&energy_fj"
echo "leakage_na = $&leakage_na"
.endc

.end

* rico_dsm comparator resolution
.include ../build/netlist/comparator.spice
.include ../build/netlist/dac_ctrl.spice

* drive the supply, HOLD for the first cycle, and CKC high in the second half of each cycle
* CKC is a PWL with a point every 2 ns after its rising edge, because a PULSE source can let one
* step span the edge and stop the run in the decision.
vdd vdd 0 {vdd}
vckc ckc_s 0 pwl(0 0 {0.5 / fclk} 0 {0.5 / fclk + tedge} {vdd}
+ {0.5 / fclk + tedge + 2n} {vdd} {0.5 / fclk + tedge + 4n} {vdd} {0.5 / fclk + tedge + 6n} {vdd}
+ {0.5 / fclk + tedge + 8n} {vdd} {0.5 / fclk + tedge + 10n} {vdd} {0.5 / fclk + tedge + 12n} {vdd}
+ {0.5 / fclk + tedge + 14n} {vdd} {0.5 / fclk + tedge + 16n} {vdd} {0.5 / fclk + tedge + 18n} {vdd}
+ {0.5 / fclk + tedge + 20n} {vdd} {1 / fclk - tedge} {vdd} {1 / fclk} 0) r=0
vhold hold_s 0 pwl(0 {vdd} {1 / fclk} {vdd} {1 / fclk + tedge} 0)
rckc ckc_s ckc {rsrc}
rhold hold_s hold {rsrc}
vfreq frequency 0 {fclk}

* step the differential input early in each reset half
* Decisions 1 to 16 take 1 and 3 mV after the opposite and after the same sign, decisions 17 to
* 36 take 0.25 to 3 mV after a 20 mV decision of the opposite sign.
vdiff diff 0 pwl(0 20m {2.04 / fclk} 20m {2.05 / fclk} -1m
+ {3.04 / fclk} -1m {3.05 / fclk} -20m {4.04 / fclk} -20m {4.05 / fclk} 1m {5.04 / fclk} 1m {5.05 / fclk} 20m
+ {6.04 / fclk} 20m {6.05 / fclk} -3m {7.04 / fclk} -3m {7.05 / fclk} -20m {8.04 / fclk} -20m {8.05 / fclk} 3m
+ {9.04 / fclk} 3m {9.05 / fclk} 20m {10.04 / fclk} 20m {10.05 / fclk} 1m {11.04 / fclk} 1m {11.05 / fclk} -20m
+ {12.04 / fclk} -20m {12.05 / fclk} -1m {13.04 / fclk} -1m {13.05 / fclk} 20m {14.04 / fclk} 20m {14.05 / fclk} 3m
+ {15.04 / fclk} 3m {15.05 / fclk} -20m {16.04 / fclk} -20m {16.05 / fclk} -3m {17.04 / fclk} -3m {17.05 / fclk} 20m
+ {18.04 / fclk} 20m {18.05 / fclk} -0.25m {19.04 / fclk} -0.25m {19.05 / fclk} -20m {20.04 / fclk} -20m {20.05 / fclk} 0.25m
+ {21.04 / fclk} 0.25m {21.05 / fclk} 20m {22.04 / fclk} 20m {22.05 / fclk} -0.5m {23.04 / fclk} -0.5m {23.05 / fclk} -20m
+ {24.04 / fclk} -20m {24.05 / fclk} 0.5m {25.04 / fclk} 0.5m {25.05 / fclk} 20m {26.04 / fclk} 20m {26.05 / fclk} -1m
+ {27.04 / fclk} -1m {27.05 / fclk} -20m {28.04 / fclk} -20m {28.05 / fclk} 1m {29.04 / fclk} 1m {29.05 / fclk} 20m
+ {30.04 / fclk} 20m {30.05 / fclk} -2m {31.04 / fclk} -2m {31.05 / fclk} -20m {32.04 / fclk} -20m {32.05 / fclk} 2m
+ {33.04 / fclk} 2m {33.05 / fclk} 20m {34.04 / fclk} 20m {34.05 / fclk} -3m {35.04 / fclk} -3m {35.05 / fclk} -20m
+ {36.04 / fclk} -20m {36.05 / fclk} 3m)

* stand in for the amplifier output
* The integrator's feedback and CMFB capacitors sit behind the closed-loop output resistance, so
* kickback left over from one decision can reach the next.
vcm cm 0 {vcm}
ev2p v2p_s cm diff 0 0.5
ev2n v2n_s cm diff 0 -0.5
rv2p v2p_s v2p 300k
rv2n v2n_s v2n 300k
cv2p v2p 0 60f
cv2n v2n 0 60f

* load the comparator with the DAC control and bit buffer of the macro
xcmp v2p v2n ckc hold d db vdd 0 comparator
xdac d db 0 selp selpb seln selnb vdd 0 dac_ctrl
xbit d bitb vdd 0 inv
cckc ckc 0 10f
cselp selp 0 10f
cseln seln 0 10f
cbit bitb 0 5f

.option reltol=1e-4 abstol=1e-12 vntol=1e-6
.save v(frequency) v(vdd) v(ckc) v(hold) v(d) v(db) v(v2p) v(v2n)
.tran 1n {37 / fclk} 0 20n
.control
echo "running: one held cycle, then 36 decisions"
run
rusage all
let period = 1 / v(frequency)[0]
let ckc_n = v(ckc) / v(vdd)
let d_n = v(d) / v(vdd)
let db_n = v(db) / v(vdd)

* check both outputs low while held
let t_held = 0.9 * period
meas tran d_held find d_n at=$&t_held
meas tran db_held find db_n at=$&t_held
let held_ok = (d_held lt 0.5) * (db_held lt 0.5)
echo "held_ok = $&held_ok"

* read each decision late in its evaluation half, 1 where V2P is above V2N
compose expected values 1 0 0 1 1 0 0 1 1 1 0 0 1 1 0 0 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1
let correct = 0 * expected
let k = 1
while k le 36
  let t_read = (k + 0.9) * period
  meas tran d_read find d_n at=$&t_read
  let correct[k - 1] = (d_read gt 0.5) eq expected[k - 1]
  let k = k + 1
end
echo "decisions correct: $&correct"

* require every 1 and 3 mV decision
let decide_ok = correct[1] * correct[3] * correct[5] * correct[7] * correct[9] * correct[11]
let decide_ok = decide_ok * correct[13] * correct[15] * correct[25] * correct[27] * correct[33] * correct[35]
echo "decide_ok = $&decide_ok"

* D and DB never high together, or the DAC would tie each plate of Cs to both references
* A product above 0.25 is the only way both can stand above half VDD at once.
let both_n = d_n * db_n
meas tran d_both max both_n

* find the smallest size above which every opposite decision is correct
* A miss at 3 mV reports the 20 mV of the large steps.
compose size values 0.25 0.5 1 2 3
let min_correct_mv = 20
let all_ok = 1
let j = 4
while j ge 0
  let all_ok = all_ok * correct[17 + 4 * j] * correct[19 + 4 * j]
  if all_ok
    let min_correct_mv = size[j]
  end
  let j = j - 1
end
echo "min_correct_mv = $&min_correct_mv"

* time the output after CKC rising for 20 mV and 1 mV decisions that flip the bit
* A missed decision reads as a delay of about one cycle.
let t_from = 11.4 * period
meas tran ckc_large_fall when ckc_n=0.5 rise=1 from=$&t_from
meas tran d_large_fall when d_n=0.5 fall=1 from=$&t_from
let t_from = 13.4 * period
meas tran ckc_large_rise when ckc_n=0.5 rise=1 from=$&t_from
meas tran d_large_rise when d_n=0.5 rise=1 from=$&t_from
let t_from = 26.4 * period
meas tran ckc_small_fall when ckc_n=0.5 rise=1 from=$&t_from
meas tran d_small_fall when d_n=0.5 fall=1 from=$&t_from
let t_from = 28.4 * period
meas tran ckc_small_rise when ckc_n=0.5 rise=1 from=$&t_from
meas tran d_small_rise when d_n=0.5 rise=1 from=$&t_from
let fall_large = 1e9 * (d_large_fall - ckc_large_fall)
let rise_large = 1e9 * (d_large_rise - ckc_large_rise)
let fall_small = 1e9 * (d_small_fall - ckc_small_fall)
let rise_small = 1e9 * (d_small_rise - ckc_small_rise)
let delay_large = (fall_large + rise_large + abs(fall_large - rise_large)) / 2
let delay_small = (fall_small + rise_small + abs(fall_small - rise_small)) / 2
echo "delay_20mv_ns = $&delay_large"
echo "delay_1mv_ns = $&delay_small"
.endc
.end

decflash_cal d_cosim smoke test
* ---------------------------------------------------------------------------
* cosim_smoke.sp    d_cosim library load and port order
* ---------------------------------------------------------------------------

* The library path is relative to the repository root, where make runs.
.model cal_logic  d_cosim    simulation="build/cosim/decflash_cal_cosim.so"
.model to_digital adc_bridge in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Rising clock edges fall at 10 ns + k*20 ns. Reset is pulsed low and
* released at 45 ns, so the edge after release number n is at 30 + 20*n ns.
vclk   clk_a   0  pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst   rst_a   0  pwl(0 1.8 5n 1.8 5.1n 0 44.9n 0 45n 1.8)
vhigh  high_a  0  1.8
vlow   low_a   0  0

* Channel 0 reads high on even steps (captured on the falling edges at 80,
* 100 and 120 ns plus 160 ns per step pair), which walks 16, 10, 14, 10, 12,
* 11, 12, 11 and then holds while the other groups finish.
vd0    d0_a    0  pulse(0 1.8 70n 100p 100p 59.8n 160n)

ain [rst_a clk_a low_a high_a low_a high_a low_a high_a low_a high_a d0_a]
+   [rst_n clk d8 d7 d6 d5 d4 d3 d2 d1 d0] to_digital

* ---------------------------------------------------------------------------
* Calibration logic
* ---------------------------------------------------------------------------

a1 [rst_n clk d8 d7 d6 d5 d4 d3 d2 d1 d0]
+  [done cal t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30
+   t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12
+   t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] cal_logic

aout [done cal t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30
+     t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12
+     t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+    [a_done a_cal a_t44 a_t43 a_t42 a_t41 a_t40 a_t39 a_t38 a_t37 a_t36
+     a_t35 a_t34 a_t33 a_t32 a_t31 a_t30 a_t29 a_t28 a_t27 a_t26 a_t25 a_t24
+     a_t23 a_t22 a_t21 a_t20 a_t19 a_t18 a_t17 a_t16 a_t15 a_t14 a_t13 a_t12
+     a_t11 a_t10 a_t9 a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] to_analog

* ---------------------------------------------------------------------------
* Run and report
* ---------------------------------------------------------------------------

.control
set num_threads=1
tran 100p 1300n

meas tran done_at when v(a_done)=0.9 rise=1
let done_ns = done_at*1e9
echo "cosim done_ns $&done_ns"

meas tran cal_fall_at when v(a_cal)=0.9 fall=1
let cal_fall_ns = cal_fall_at*1e9
echo "cosim cal_fall_ns $&cal_fall_ns"

meas tran cal_search find v(a_cal) at=300n
meas tran cal_after  find v(a_cal) at=1050n
let cal_high_search = cal_search gt 0.9
let cal_high_after  = cal_after gt 0.9
echo "cosim cal_search_after $&cal_high_search $&cal_high_after"

meas tran done_between find v(a_done) at=1050n
let done_high_between = done_between gt 0.9
echo "cosim done_settling $&done_high_between"

let last = length(time) - 1
let channel = 8
while channel ge 0
  let code = 0
  let bit = 4
  while bit ge 0
    let node = 5*channel + bit
    let code = 2*code + (v(a_t$&node)[last] gt 0.9)
    let bit = bit - 1
  end
  let code$&channel = code
  let channel = channel - 1
end
echo "cosim codes_ch8_to_ch0 $&code8 $&code7 $&code6 $&code5 $&code4 $&code3 $&code2 $&code1 $&code0"
echo "cosim code_ch0 $&code0"
.endc

.end

* capture_dff_timing: clock to q, setup and minimum clock widths of capture_dff
.csparam vs = {vdd}
.csparam vh = {vdd/2}
.csparam vlo = {0.1*vdd}
.csparam vhi = {0.9*vdd}

vdd VDD 0 {vdd}
vss VSS 0 0
vclr clr 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vclk clk_in 0 pwl(0 0 1n 0)
vd d_in 0 pwl(0 0 1n 0)

* clock and data each through a tap_buffer that also drives a loaded port, as in the core
xtap_clk clk_in clk VDD VSS tap_buffer
xport_clk clk clk_port VDD VSS port_buffer
cport_clk clk_port VSS 10f
xtap_d d_in d VDD VSS tap_buffer
xport_d d d_port VDD VSS port_buffer
cport_d d_port VSS 10f

xdut d clk clr q VDD VSS capture_dff
cq q VSS 10f

.control
set num_threads=1
save v(clk) v(d) v(q)

* The searches keep their state in the const plot, because every run's plot
* can read it there. Each run clears q, should capture a 1 at the first rising
* clock edge and a 0 at the second, and reads q 4 ns after each edge. It is
* right when both reads lie within 10 % of VDD of the expected rails, wrong
* when both lie at rails but one is the old level, and undecided otherwise.
* An undecided run counts as a fail. Times are in ns at the buffers' inputs.
setplot const
let wait = 4
let steps = 12
let x = 0
let fail_at = 0
let pass_at = 0
let trial = 0
let trials = 0
let held = 0
let failed = 0
let verdict = 0
let figure = 0
let figure_fall = 0
let run_figure = 0
let run_fall = 0

* search 1 clock to q, 2 setup of a 1, 3 setup of a 0, 4 clock high, 5 clock low
foreach number 1 2 3 4 5
  let search = $number
  let trials = 2 + steps
  let fail_at = -0.5
  let pass_at = 0.5
  if search = 1
    let trials = 1
  end
  if search ge 4
    let fail_at = 0.12
    let pass_at = 2
  end
  let held = 1
  let failed = 0
  let trial = 0

  dowhile trial lt trials
    * the pass end, the fail end, then the bisection
    let x = (fail_at + pass_at) / 2
    if trial = 0
      let x = pass_at
    end
    if trial = 1
      let x = fail_at
    end

    * clk starts at clk_start and toggles at c1 to c4; d rises at d1, falls at d2
    let clk_start = 0
    let c1 = 3
    let c2 = 6
    let c3 = 9
    let c4 = 12
    let d1 = 1.5
    let d2 = 4.5
    if search = 2
      let d1 = 3 - x
    end
    if search = 3
      let d2 = 9 - x
    end
    if search ge 4
      let c2 = 3 + x
      let c4 = 9 + x
      let d2 = 6
    end
    if search = 5
      let clk_start = 1
      let d2 = 7
    end
    let edge1 = c1
    let edge2 = c3
    if clk_start = 1
      let edge1 = c2
      let edge2 = c4
    end

    * 100 ps ramps centred on each toggle
    let l0 = clk_start * vs
    let l1 = vs - l0
    let a1 = (c1 - 0.05) * 1e-9
    let b1 = (c1 + 0.05) * 1e-9
    let a2 = (c2 - 0.05) * 1e-9
    let b2 = (c2 + 0.05) * 1e-9
    let a3 = (c3 - 0.05) * 1e-9
    let b3 = (c3 + 0.05) * 1e-9
    let a4 = (c4 - 0.05) * 1e-9
    let b4 = (c4 + 0.05) * 1e-9
    alter @vclk[pwl] = [ 0 $&l0 $&a1 $&l0 $&b1 $&l1 $&a2 $&l1 $&b2 $&l0 $&a3 $&l0 $&b3 $&l1 $&a4 $&l1 $&b4 $&l0 ]
    let a1 = (d1 - 0.05) * 1e-9
    let b1 = (d1 + 0.05) * 1e-9
    let a2 = (d2 - 0.05) * 1e-9
    let b2 = (d2 + 0.05) * 1e-9
    alter @vd[pwl] = [ 0 0 $&a1 0 $&b1 $&vs $&a2 $&vs $&b2 0 ]

    * The maximum step is 4.9937 ps rather than 5 ps, and the stop time is
    * odd, so that no corner of the sources and no stop falls on the step
    * grid, where ngspice 45 can end on 'Timestep too small'.
    let read1 = (edge1 + wait) * 1e-9
    let read2 = (edge2 + wait) * 1e-9
    let stop = (edge2 + wait + 0.1037) * 1e-9
    set read1 = "$&read1"
    set read2 = "$&read2"
    tran 1p $&stop 0 4.9937p
    set run = $curplot

    * a failed measure leaves its sentinel
    let q1 = -10
    let q2 = -10
    meas tran q1 find v(q) at=$read1
    meas tran q2 find v(q) at=$read2
    let lost = (q1 lt -5) | (q2 lt -5)
    let one1 = q1 ge vhi
    let zero1 = (q1 le vlo) & (q1 gt -5)
    let one2 = q2 ge vhi
    let zero2 = (q2 le vlo) & (q2 gt -5)
    let right = one1 & zero2
    let rail = (one1 | zero1) & (one2 | zero2)
    let verdict = right - (1 - rail)

    * crossings at the flip-flop's pins, only in a right run that can end the search
    let run_figure = 0
    let run_fall = 0
    if right & (trial ne 1)
      let t1 = -1
      let t2 = -1
      let t3 = 0
      let t4 = 0
      if search = 1
        meas tran t1 when v(clk)=$&vh rise=1
        meas tran t2 when v(q)=$&vh rise=1
        let t3 = -1
        let t4 = -1
        meas tran t3 when v(clk)=$&vh rise=2
        meas tran t4 when v(q)=$&vh fall=1
        let run_fall = t4 - t3
      end
      if search = 2
        meas tran t1 when v(d)=$&vh rise=1
        meas tran t2 when v(clk)=$&vh rise=1
      end
      if search = 3
        meas tran t1 when v(d)=$&vh fall=1
        meas tran t2 when v(clk)=$&vh rise=2
      end
      if search = 4
        meas tran t1 when v(clk)=$&vh rise=1
        meas tran t2 when v(clk)=$&vh fall=1
      end
      if search = 5
        meas tran t1 when v(clk)=$&vh fall=1
        meas tran t2 when v(clk)=$&vh rise=1
      end
      let run_figure = t2 - t1
      let lost = lost | (t1 lt 0) | (t2 lt 0) | (t3 lt 0) | (t4 lt 0)
    end

    let const.verdict = verdict
    let const.run_figure = run_figure
    let const.run_fall = run_fall
    let const.failed = const.failed + lost
    setplot const
    destroy $run

    * bracket ends, then the bisection
    if trial = 0
      if verdict ne 1
        let held = 0
      end
      let figure = run_figure
      let figure_fall = run_fall
    end
    if trial = 1
      if verdict ne 0
        let held = 0
      end
    end
    if trial ge 2
      if verdict = 1
        let pass_at = x
        let figure = run_figure
      else
        let fail_at = x
      end
    end
    if held = 0
      let trial = trials
    end
    let trial = trial + 1
  end

  * no figure from a search whose bracket failed or that lost a measure
  let figure = 1e12 * figure
  let figure_fall = 1e12 * figure_fall
  set name = clk_q_rise_ps
  if search = 2
    set name = setup_1_ps
  end
  if search = 3
    set name = setup_0_ps
  end
  if search = 4
    set name = min_clk_high_ps
  end
  if search = 5
    set name = min_clk_low_ps
  end
  if held = 0
    if search = 1
      echo "$name: no figure, the reference run did not capture a 1 and then a 0"
    else
      echo "$name: no figure, the bracket does not hold the answer"
    end
  else
    if failed gt 0
      echo "$name: no figure, a run lost a measure"
    else
      echo "$name = $&figure"
      if search = 1
        echo "clk_q_fall_ps = $&figure_fall"
      end
    end
  end
end
.endc
.end

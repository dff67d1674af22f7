* reset_settle: settling of the ring nodes and parity7 after reset and a new challenge applied together
* vdd gets no default here. signoff writes its .param line.
.csparam v_high = {vdd}
.csparam vh = {vdd/2}

* a node counts as settled once it stays within 5 % of vdd of its level at
* the end of the run. a node that far off its rail makes its first move
* after the next release early by about 5 % of its transition time, of the
* order of the 20 ps step at ss; 10 % would allow twice that.
.csparam band = {0.05 * vdd}

* the first release at the 50 % point of a 1 ns fall of rst. the first
* assertion comes 40 ns later, after at least two RO rises at ss, and the
* second half an RO period after that. each run holds reset for 30 ns; a node
* that still leaves its band in the last 10 ns gives no figure.
.param t_rel = 5.5n
.csparam t_release = {t_rel}
.csparam t_first = {t_rel + 40n}
.csparam t_hold = 30n
.csparam t_quiet = 10n

* rst and the challenge bits move in 1 ns ramps centred on the same instant,
* the controller's dac_bridge edges. the sources are rewritten before each run.
vdd VDD 0 {vdd}
vss VSS 0 0
vrst rst 0 pwl(0 {vdd} {t_rel - 0.5n} {vdd} {t_rel + 0.5n} 0)
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0

xdut c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS cfpuf_core
cbr br_tap VSS 10f
cro ro_tap VSS 10f

.control
set nodes = ( t1 t2 t3 t4 t5 t6 t7 t8 b1a b1 b2 b3 b4 b5 b6 b7 b8 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 bi1 bi2 bi3 bi4 bi5 bi6 bi7 bi8 parity )
save v(ro_tap) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
save v(xdut.b1a) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.b8)
save v(xdut.ti1) v(xdut.ti2) v(xdut.ti3) v(xdut.ti4) v(xdut.ti5) v(xdut.ti6) v(xdut.ti7) v(xdut.ti8)
save v(xdut.bi1) v(xdut.bi2) v(xdut.bi3) v(xdut.bi4) v(xdut.bi5) v(xdut.bi6) v(xdut.bi7) v(xdut.bi8)
save v(xdut.parity)

* latest settling of each node over the runs, kept in a plot of its own. -1
* marks a node that has not yet left its band after an assertion, and stale
* a node that still moved in the last t_quiet of a run.
setplot new
set store = $curplot
let count = 34
let latest = vector(count) * 0 - 1
let stale = vector(count) * 0
let half_period = 0

* pairs of challenges, first and second, c1 the least significant bit.
* 0 to 127 and back flip every switch and parity7. 0 to 1 and back flip
* parity7 through its deepest path (c1, p12, p14, p) while c2 to c7 hold
* still, so S_8 selects last, and the longest ring path, from the NOR stages
* through S_8, B_1a, B_1b and positions 2 and 3 to the inputs of the NAND
* stages, starts latest.
compose seconds values 127 0 1 0
let pair = 0
foreach first 0 127 0 1
  setplot $store
  let second = seconds[pair]
  let t_assert = t_first
  foreach phase 0 1
    setplot $store
    let ramp_start = t_assert - 0.5e-9
    let ramp_end = t_assert + 0.5e-9
    let rest_first = $first
    let rest_second = second
    foreach bit 1 2 3 4 5 6 7
      let level_first = v_high * (rest_first - 2 * floor(rest_first / 2))
      let level_second = v_high * (rest_second - 2 * floor(rest_second / 2))
      alter @vc{$bit}[pwl] = [ 0 $&level_first $&ramp_start $&level_first $&ramp_end $&level_second ]
      let rest_first = floor(rest_first / 2)
      let rest_second = floor(rest_second / 2)
    end
    let release_start = t_release - 0.5e-9
    let release_end = t_release + 0.5e-9
    alter @vrst[pwl] = [ 0 $&v_high $&release_start $&v_high $&release_end 0 $&ramp_start 0 $&ramp_end $&v_high ]

    * off the 20 ps step grid, because a stop on the grid can end the run on
    * "Timestep too small"
    let t_stop = t_assert + t_hold + 0.013e-9
    tran 20p $&t_stop 0 20p

    * the second assertion half an RO period after the first, on the 20 ps grid
    if $phase eq 0
      meas tran t_ro_rise2 when v(ro_tap)=$&vh rise=2
      meas tran t_ro_rise3 when v(ro_tap)=$&vh rise=3
      let {$store}.half_period = 20e-12 * floor((t_ro_rise3 - t_ro_rise2) / 40e-12)
    end

    let points = length(time)
    let index = vector(points)
    let window = time ge {$store}.ramp_start
    let t_assert = {$store}.t_assert
    let t_stop = {$store}.t_stop
    let run_latest = -1
    set run_node = none
    let k = 0
    foreach node $nodes
      let wave = v(xdut.$node)
      let final = wave[points - 1]
      let outside = abs(wave - final) gt band
      let last = vecmax(outside * window * index)
      if last gt 0
        let settle = time[last + 1] - t_assert
        if time[last] gt t_stop - t_quiet
          let {$store}.stale[k] = 1
        end
        let latest_node = {$store}.latest[k]
        if settle gt latest_node
          let {$store}.latest[k] = settle
        end
        if settle gt run_latest
          let run_latest = settle
          set run_node = $node
        end
      end
      let k = k + 1
    end

    * the run's latest node, for the record; no equals sign, because signoff
    * reads every "name = number" as a figure
    let assert_ps = floor(t_assert * 1e12 + 0.5)
    let run_latest_ps = floor(run_latest * 1e12 + 0.5)
    let half_period_ps = floor({$store}.half_period * 1e12 + 0.5)
    let second = {$store}.second
    echo "settle_run,$first,$&second,$phase,$&assert_ps,$&half_period_ps,$run_node,$&run_latest_ps"

    set run_plot = $curplot
    setplot $store
    destroy $run_plot
    let t_assert = t_first + half_period
  end
  let pair = pair + 1
end

* one figure a node. a node that never left its band after an assertion, or
* still moved at the end of a run, gets no number
setplot $store
let k = 0
foreach node $nodes
  let latest_node = latest[k]
  let stale_node = stale[k]
  if latest_node gt 0 and stale_node eq 0
    let figure = floor(latest_node * 1e12 + 0.5)
  end
  echo "settle_{$node}_ps = $&figure"
  if latest_node gt 0 and stale_node eq 0
    unlet figure
  end
  let k = k + 1
end

if vecmin(latest) gt 0 and vecmax(stale) eq 0
  let settle_ps = floor(vecmax(latest) * 1e12 + 0.5)
  let t_rst_min_ns = ceil(1.5 * settle_ps / 1000)
end
echo "settle_ps = $&settle_ps"
echo "t_rst_min_ns = $&t_rst_min_ns"
.endc
.end

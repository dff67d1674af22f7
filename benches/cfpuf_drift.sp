* cfpuf_drift: the core at challenges 0 and 1, each watched for 200 ns after release
* vdd gets no default here, because a default would win over signoff's value
* in v_high and vh.
.csparam v_high = {vdd}
.csparam vh = {vdd/2}

* release at the 50 % point of a 1 ns fall of rst. the stop time lies off the
* 20 ps step grid, because a stop on the grid can end the run on "Timestep too
* small".
.param t_rel = 5.5n
.csparam t_release = {t_rel}
.csparam t_window = 100n
.csparam t_stop = {t_rel + 200.013n}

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
save v(br_tap) v(ro_tap) v(resp)
* the list of tests/cases/challenges_drift.txt, c1 the least significant bit.
* at challenge 0 the BR runs through T_1 to T_8, at challenge 1 through T_1
* and B_2 to B_8.
foreach challenge 0 1
  let rest = $challenge
  let k = 1
  while k le 7
    let level = v_high * (rest - 2 * floor(rest / 2))
    alter vc$&k dc = $&level
    let rest = floor(rest / 2)
    let k = k + 1
  end

  tran 20p $&t_stop 0 20p

  * a measure that finds no edge keeps the value set before it
  let t_br_rise = -1
  let t_br_edge = -1
  let ro_at_rise = -1
  meas tran t_br_rise when v(br_tap)=$&vh rise=last
  meas tran t_br_edge when v(br_tap)=$&vh cross=last
  meas tran t_ro_first when v(ro_tap)=$&vh rise=1
  meas tran t_ro_last when v(ro_tap)=$&vh rise=last
  if t_br_rise gt 0
    meas tran ro_at_rise find v(ro_tap) at=t_br_rise
  end

  * ro rises in the window, counted on the saved points
  let ro_high = v(ro_tap) gt vh
  let points = length(ro_high)
  let ro_step = ro_high[1,points-1] - ro_high[0,points-2]
  let ro_rises = mean(ro_step gt 0) * (points - 1)
  let ro_rises = floor(ro_rises + 0.5)

  let converged = t_br_edge le t_release + t_window
  let response = v(resp)[points-1] gt vh
  let br_final = v(br_tap)[points-1] gt vh
  let release_ps = floor(t_release * 1e12 + 0.5)
  let br_rise_ps = -1
  if t_br_rise gt 0
    let br_rise_ps = floor(t_br_rise * 1e12 + 0.5)
  end
  let ro_first_ps = floor(t_ro_first * 1e12 + 0.5)
  let ro_period_ps = floor(10e12 * (t_ro_last - t_ro_first) / (ro_rises - 1) + 0.5) / 10

  * no equals sign, because signoff reads every "name = number" as a figure
  echo "crp,xdut,$challenge,$&response,$&converged,$&br_final,$&release_ps,$&br_rise_ps,$&ro_first_ps,$&ro_period_ps"
  destroy all
end
.endc
.end

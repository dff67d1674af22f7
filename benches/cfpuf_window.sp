* cfpuf_window: the core over the 16 challenges, resp read at the end of the window plus 0.75 T_RO
* vdd gets no default here, because a default would win over signoff's
* value in v_high and vh.
.csparam v_high = {vdd}
.csparam vh = {vdd/2}

* release at the 50 % point of a 1 ns fall of rst. the run ends 16 ns after
* the window, room for Q up to an RO period of 21.3 ns; a longer period fails
* the challenge's record. the stop time lies off the 20 ps step grid, because
* a stop on the grid can end the run on "Timestep too small".
.param t_rel = 5.5n
.csparam t_release = {t_rel}
.csparam t_window = 100n
.csparam t_stop = {t_rel + 116.013n}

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
* the list of tests/cases/challenges16.txt, c1 the least significant bit
foreach challenge 0 9 18 27 36 45 54 63 64 73 82 91 100 109 118 127
  let rest = $challenge
  let k = 1
  while k le 7
    let level = v_high * (rest - 2 * floor(rest / 2))
    alter vc$&k dc = $&level
    let rest = floor(rest / 2)
    let k = k + 1
  end

  tran 20p $&t_stop 0 20p

  * crossings of vh counted on the saved points, each up to a time: a step
  * vector is 1 where a tap is above vh at a point and not at the one before
  let points = length(time)
  let later = time[1,points-1]
  let br_high = v(br_tap) gt vh
  let ro_high = v(ro_tap) gt vh
  let br_step = br_high[1,points-1] - br_high[0,points-2]
  let ro_step = ro_high[1,points-1] - ro_high[0,points-2]
  let in_window = later le t_release + t_window

  * T_RO: the RO tap's mean period between its first and last rise in the window
  let ro_rises = mean((ro_step gt 0) * in_window) * (points - 1)
  let ro_rises = floor(ro_rises + 0.5)
  let ro_period = 0
  if ro_rises ge 2
    meas tran t_ro_first when v(ro_tap)=$&vh rise=1
    meas tran t_ro_last when v(ro_tap)=$&vh rise=$&ro_rises
    let ro_period = (t_ro_last - t_ro_first) / (ro_rises - 1)
  end
  let t_read = t_release + t_window + 0.75 * ro_period

  if ro_period le 0
    echo "cfpuf_window: error: challenge $challenge: the RO tap rose $&ro_rises times in the window, so T_RO is not measured"
  else
    if t_read gt t_stop
      echo "cfpuf_window: error: challenge $challenge: T_RO $&ro_period s puts the read after the run's end"
    else
      * the BR tap's last rise and last edge at or before the read
      let to_read = later le t_read
      let br_rises = mean((br_step gt 0) * to_read) * (points - 1)
      let br_rises = floor(br_rises + 0.5)
      let br_edges = mean((br_step ne 0) * to_read) * (points - 1)
      let br_edges = floor(br_edges + 0.5)
      let t_br_rise = -1
      let t_br_edge = -1
      if br_rises gt 0
        meas tran t_br_rise when v(br_tap)=$&vh rise=$&br_rises
      end
      if br_edges gt 0
        meas tran t_br_edge when v(br_tap)=$&vh cross=$&br_edges
      end
      meas tran resp_read find v(resp) at=$&t_read
      meas tran br_read find v(br_tap) at=$&t_read

      let converged = t_br_edge le t_release + t_window
      let response = resp_read gt vh
      let br_final = br_read gt vh
      let release_ps = floor(t_release * 1e12 + 0.5)
      let br_rise_ps = -1
      if br_rises gt 0
        let br_rise_ps = floor(t_br_rise * 1e12 + 0.5)
      end
      let ro_first_ps = floor(t_ro_first * 1e12 + 0.5)
      let ro_period_ps = floor(10e12 * ro_period + 0.5) / 10

      * no equals sign, because signoff reads every "name = number" as a figure
      echo "crp,xdut,$challenge,$&response,$&converged,$&br_final,$&release_ps,$&br_rise_ps,$&ro_first_ps,$&ro_period_ps"
    end
  end
  destroy all
end
.endc
.end

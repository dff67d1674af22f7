* cfpuf_idd: average supply current of the core over the 100 ns evaluation window
* vdd gets no default here, because a default would win over signoff's value
* in v_high and vh.
.csparam v_high = {vdd}
.csparam vh = {vdd/2}

* release at the 50 % point of a 1 ns fall of rst. each challenge gets its
* own transient, whose operating point is found with rst asserted and the
* challenge applied, and rst is then held 5 ns as in cfpuf_margin. t_rst_min
* is not measured yet, so this fixed hold stands in for it. the stop time lies
* off the 20 ps step grid, because a stop on the grid can end the run on
* "Timestep too small".
.param t_rel = 5.5n
.csparam t_release = {t_rel}
.csparam t_window_end = {t_rel + 100n}
.csparam t_stop = {t_rel + 100.013n}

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
save i(vdd) v(br_tap) v(ro_tap)
set names = ( )

* the challenges, c1 the least significant bit. 0 sets every switch straight
* and 127 every switch crossed. of the 16 challenges, 36 is the one whose BR
* makes its last edge latest without mismatch at tt, 27 C (197.7 ns after
* release, cfpuf_margin with --samples 0).
foreach challenge 0 27 36 127
  let rest = $challenge
  let k = 1
  while k le 7
    let level = v_high * (rest - 2 * floor(rest / 2))
    alter vc$&k dc = $&level
    let rest = floor(rest / 2)
    let k = k + 1
  end

  tran 20p $&t_stop 0 20p

  * meas avg reads 0 when the run stops before its window and cuts the
  * window short when the run stops inside it, so the average is only taken
  * from a run that reached the window's end.
  let points = length(time)
  if time[points-1] ge t_window_end
    meas tran i_window avg i(vdd) from=$&t_release to=$&t_window_end
    * i(vdd) flows into the source's + terminal, so it is negative while vdd
    * supplies the core. an average that is not a drawn current, which a
    * sign error or a core without a supply path gives, is kept out of the
    * figure, because signoff passes a small negative figure under a max.
    let average = -1e6 * i_window
    if average gt 0
      let idd = average
    end
  end
  echo "idd_c{$challenge}_ua = $&idd"

  * the BR tap's last edge after release (-1 for none) and the rises of
  * both taps in the window, for the record
  let br_high = v(br_tap) gt vh
  let ro_high = v(ro_tap) gt vh
  let after = time[1,points-1]
  let inside = (after gt t_release) and (after le t_window_end)
  let br_moves = abs(br_high[1,points-1] - br_high[0,points-2])
  let br_rises = (br_high[1,points-1] - br_high[0,points-2]) gt 0
  let ro_rises = (ro_high[1,points-1] - ro_high[0,points-2]) gt 0
  let br_last_ns = -1
  if vecmax(br_moves) gt 0
    let br_last_ns = 1e9 * (vecmax(after * br_moves) - t_release)
  end
  let br_count = floor(mean(br_rises * inside) * (points - 1) + 0.5)
  let ro_count = floor(mean(ro_rises * inside) * (points - 1) + 0.5)
  * no equals sign, because signoff reads every "name = number" as a figure
  echo "window,$challenge,$&average,$&br_last_ns,$&br_count,$&ro_count"

  * the average is kept in the constants plot, which outlives the transient
  set run = $curplot
  setplot const
  let idd_c$challenge = {$run}.idd
  set names = ( $names idd_c$challenge )
  destroy $run
end

* compose leaves the list undefined when a challenge has no average, so
* idd_ua prints empty rather than a partial maximum
setplot const
compose averages values $names
let idd_ua = vecmax(averages)
echo "idd_ua = $&idd_ua"
.endc
.end

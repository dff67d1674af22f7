* parity7 truth table over all 128 inputs, schematic, tt, 27 C
* only the kit's lvt model files of the tt corner are read, because the whole
* sky130.lib.spice takes about 12 s to parse
.option scale=1.0u
.param mc_mm_switch=0 mc_pr_switch=0
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parameters/lod.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8_lvt__tt.corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8_lvt__mismatch.corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_lvt__tt.corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_lvt__mismatch.corner.spice
.include ../../cells/parity7.spice
.temp 27

.param vdd=1.2 slot=2n edge=50p
.csparam vdd={vdd}
.csparam slot={slot}
vdd VDD 0 {vdd}
vss VSS 0 0

* input k is bit k-1 of the slot number. each input's edges are one edge
* later than the one before, because pulse breakpoints that coincide stop
* ngspice 45 with "Timestep too small".
vc1 c1 0 pulse(0 {vdd} {slot} {edge} {edge} {slot-edge} {2*slot})
vc2 c2 0 pulse(0 {vdd} {2*slot+edge} {edge} {edge} {2*slot-edge} {4*slot})
vc3 c3 0 pulse(0 {vdd} {4*slot+2*edge} {edge} {edge} {4*slot-edge} {8*slot})
vc4 c4 0 pulse(0 {vdd} {8*slot+3*edge} {edge} {edge} {8*slot-edge} {16*slot})
vc5 c5 0 pulse(0 {vdd} {16*slot+4*edge} {edge} {edge} {16*slot-edge} {32*slot})
vc6 c6 0 pulse(0 {vdd} {32*slot+5*edge} {edge} {edge} {32*slot-edge} {64*slot})
vc7 c7 0 pulse(0 {vdd} {64*slot+6*edge} {edge} {edge} {64*slot-edge} {128*slot})
xdut c1 c2 c3 c4 c5 c6 c7 p VDD VSS parity7

.control
set num_threads=1
tran 10p 255.913n 0 50p
linearize v(p)

* p read at 90 % of each slot; a level more than 10 % of vdd from the
* parity of the slot number is wrong
let checked = 0
let wrong = 0
let n = 0
while n < 128
  let k = floor((n + 0.9) * slot / 10p)
  if k < length(v(p))
    let level = v(p)[k]
    let rest = n
    let ones = 0
    let bit = 0
    while bit < 7
      let ones = ones + rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    let want = vdd * (ones - 2 * floor(ones / 2))
    if abs(level - want) > 0.1 * vdd
      let wrong = wrong + 1
    end
    let checked = checked + 1
  end
  let n = n + 1
end
echo "parity_checked = $&checked"
echo "parity_wrong = $&wrong"
.endc
.end

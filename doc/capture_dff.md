# capture_dff

`capture_dff` is a static master-slave flip-flop built from transmission
gates. It captures `d` on the rising edge of `clk` and has an asynchronous
clear. In `cfpuf_core`, `clk` is the BR tap and `d` the RO tap, each through
its `tap_buffer`, so `resp` holds the level of the RO at the BR's last rising
edge (taffeta-ring: architecture, section 2). `clr` is the core's `rst` port,
buffered inside the cell, so the two outputs of `reset_split` carry only the
four reset stages.

The master is open while `clk` is low and stores through a NAND with the
clear's inverse. At the rising edge the master closes and the slave opens.
The slave takes the master's inverter output (`mf`), not the NAND's output
(`mb`), because while the two clock phases overlap the held slave drives back
into its input, and the NAND's series nfets lose that contest where the
inverter does not. The slave stores through a second NAND with the clear's
inverse, and `q` is that NAND's output inverted. A high `clr` forces both
NANDs high, which clears `q` to 0 at once and holds it.

A BR pulse shorter than the flip-flop's minimum clock high time is not
captured, and `resp` then keeps the capture of an earlier edge (taffeta-ring:
architecture, section 4.2).

## Ports

| Port | Direction | Pin |
|---|---|---|
| `d` | in | met1 band in the gap |
| `clk` | in | met1 band in the gap |
| `clr` | in | met1 pad on the upper track, high to clear `q` to 0 |
| `q` | out | met1 band in the gap |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

## Devices

Every device is 0.42/0.35 um with one finger, 28 in all.

| Group | Devices | Gates | Nets |
|---|---|---|---|
| clock buffer | pfet, nfet | `clk` | `cn` |
| clock buffer | pfet, nfet | `cn` | `cp` |
| clear buffer | pfet, nfet | `clr` | `rn` |
| master pass gate | nfet, pfet | `cn`, `cp` | `d` to `ma` |
| master NAND | two pfets in parallel, two nfets in series | `ma`, `rn` | `mb` |
| master inverter | pfet, nfet | `mb` | `mf` |
| master feedback gate | nfet, pfet | `cp`, `cn` | `mf` to `ma` |
| slave pass gate | nfet, pfet | `cp`, `cn` | `mf` to `sa` |
| slave NAND | two pfets in parallel, two nfets in series | `sa`, `rn` | `sb` |
| slave feedback inverter | pfet, nfet | `sb` | `sf` |
| slave feedback gate | nfet, pfet | `cn`, `cp` | `sf` to `sa` |
| output inverter | pfet, nfet | `sb` | `q` |

## Layout

The cell is 12.60 um by 4.32 um, in the row geometry given in inv_stage
(section Row geometry). Its 14 gate columns stand on six diffusion strips,
and the strips that can share a diffusion do. Two li tracks run under the
nfets and two over the pfets, and a met1 band crosses the gap. The clock
phase `cn` runs on the track next to the nfets and `cp` on the track next to
the pfets.

`rn`, the clear's inverse, is the one net with no free track between the two
NANDs. It moves only at reset and runs in met2 over the pfets, clear of the
pads, because the core reaches the pads in met2 from below. The cell
otherwise uses li and met1 only.

## Function

`tests/capture_dff.test` runs `tests/cases/capture_dff_seq.sp` on the
schematic at tt, 27 C with 10 fF on `q`, `d` and `clk` moving in 100 ps and
`clr` in 1 ns. It makes seven checks of `q`: captures of 1 and 0, holds with
the clock low and high, a clear with the clock low, a clear held through a
clock edge and a capture after the clear is released. The test requires all
seven, and it also runs a copy with the slave's gate on the wrong clock phase
(a deliberate test bug), which must fail.

## Timing

The clock-to-q delay, setup and minimum clock pulse widths are measured by
the `capture_dff_timing` bench, driven through the core's tap buffers, and
its report gives them at the nine points on the schematic and after
extraction. After extraction they are:

| Point | clk to q, rise / fall (ps) | Setup, 1 / 0 (ps) | Minimum clk high (ps) | Minimum clk low (ps) |
|---|---|---|---|---|
| tt, 27 C | 1274 / 1204 | -44.0 / 33.6 | 474 | 531 |
| ss, 125 C | 1798 / 1705 | -62.1 / 49.3 | 684 | 730 |
| ff, -40 C | 917 / 866 | -28.3 / 19.4 | 342 | 392 |

A BR pulse narrower than the minimum widths is not captured, so a narrow
last BR pulse leaves `resp` at the capture of the BR's previous rising edge.
The clock path is to be sized for at most 250 ps at tt, 27 C and 400 ps at
ss, 125 C (taffeta-ring: architecture, section 4.2), which it misses today.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 28 devices and 6 ports match |
| area (`capture_dff.area_um2`) | 64.64 um2 |
| wiring (`capture_dff.wiring_fF`) | 18.19 fF |

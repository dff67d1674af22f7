# dummy_end

`dummy_end` is the end cell of the matched rows. It is one `inv_stage` column
whose devices are shorted (the nfet's gate, source and drain on VSS, the
pfet's on VDD), so that the outermost ring element of a row sees the same
neighbours as the others. A block's LVS drops the shorted devices, so a
block's schematic leaves its dummies out. The row arrayer places one at both
ends of every row, and in `cfpuf_core` the gaps between the ring elements are
filled with it as well (taffeta-ring: architecture, section 5).

The cell is 1.44 um by 4.32 um and has only the ports `VDD` and `VSS`. Its
devices are those of `inv_stage` (0.42/0.35 um, one finger each), with the
widths and length from `TF_wn`, `TF_wp` and `TF_l`.

There is no room for the nfet's gate contact between the nfet and the p+ tap,
so it is placed in the gap at the cell's left edge. The left side is
therefore the outer side, and the row arrayer mirrors the cell at a row's
right end. The layout check (`make check-layout`) requires a `dummy_end`
device within one device pitch of both ends of every row of a matched cell,
and the fill cells between the elements are not checked.

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 2 devices and 2 ports match |
| area (`dummy_end.area_um2`) | 9.23 um2 |
| wiring (`dummy_end.wiring_fF`) | 1.05 fF |

# Pictures

These are the views of the bias cell that the README shows, the schematic
of the core and the layout of the top cell on each kit. They are
generated views, so none of them is edited by hand.

`make KIT=sky130 doc-pictures` and `make KIT=sg13g2 doc-pictures` run
`make pictures`, which draws every layout of the kit with KLayout and
exports every schematic with `xschem --svg` into `build/KIT/pictures/`.
The target then copies the two views of the kit here. The schematics are
drawn in xschem's light colours with the sizes of the build, so each
device shows its values.

| File | View | Written by |
|---|---|---|
| `sky130_powkeel_bias_core.svg` | schematic of the SKY130 core | `make KIT=sky130 doc-pictures` |
| `sky130_powkeel_bias.png` | layout of the SKY130 top cell | `make KIT=sky130 doc-pictures` |
| `sg13g2_powkeel_bias_core.svg` | schematic of the SG13G2 core | `make KIT=sg13g2 doc-pictures` |
| `sg13g2_powkeel_bias.png` | layout of the SG13G2 top cell | `make KIT=sg13g2 doc-pictures` |

The SKY130 views and the SG13G2 schematic committed here were written on
commit b280e15, and the SG13G2 layout on commit d1823f6. We regenerate the
views of a kit after any change of its schematics or layouts, and commit
them with that change.

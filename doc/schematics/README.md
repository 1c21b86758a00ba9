# Leaf schematics

The four leaf schematics as xschem draws them, exported to SVG by tools/schematic_pictures.sh (`make schematic-pictures`) with the project's xschemrc. They are generated files and are not edited.

| Picture | Generated from |
|---|---|
| ensil_iref.svg | xschem/ensil_iref.sch by tools/schematic_pictures.sh |
| ensil_bias.svg | xschem/ensil_bias.sch by tools/schematic_pictures.sh |
| ensil_core.svg | xschem/ensil_core.sch by tools/schematic_pictures.sh |
| ensil_out.svg | xschem/ensil_out.sch by tools/schematic_pictures.sh |

The kit's resistor and MIM symbols show their value expressions unevaluated in a batch export, and the sizes beside each device are the ones to read.

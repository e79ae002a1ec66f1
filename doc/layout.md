# Layout

![lawn_core](lawn_core.png)

The core measures 212.5 by 166.6 um (35,394 um², signoff's lawn_core.area_um2 in the CI run of f31542a). The units
sit in a 16 by 16 common-centroid grid inside a ring of dummies, with the binary cells at
the centre and each unary cell in four mirror-symmetric groups. The quads stand in a row
above, each cell's source cascode below its own quad, so the long route from the array runs
on the cascode's source node. `make layout` writes `build/layout/lawn_core.gds` and prints
the largest difference between unit source potentials on the drawn vssa mesh at 2 mA
(0.0695 mV). `make layout_png` draws the picture.

## Crossings

`make crossings` runs each block's shortest bench at the two crossings of transistors
against passives (ss with low resistance at -40 C, ff with high resistance at 105 C, both at
1.62 V), outside CI. The figures, and the command and commit that made them, are in
`doc/crossings.rst`. Every row of those benches is met at both but vbh_regulation, which stays
pending.

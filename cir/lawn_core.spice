* LAWN core: unit array and the 19 cascoded switch quads

.include lawn_array.spice
.include lawn_quad_unary.spice
.include lawn_quad_b1.spice
.include lawn_quad_b2.spice
.include lawn_quad_b4.spice
.include lawn_quad_b8.spice

.subckt lawn_core gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 vbn vbc vbs outp outn vssa

Xarray i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 vbn vbc vssa lawn_array

* binary quads
Xquad0 i0 gp0 gn0 vbs outp outn vssa lawn_quad_b1
Xquad1 i1 gp1 gn1 vbs outp outn vssa lawn_quad_b2
Xquad2 i2 gp2 gn2 vbs outp outn vssa lawn_quad_b4
Xquad3 i3 gp3 gn3 vbs outp outn vssa lawn_quad_b8

* unary quads
Xquad4 i4 gp4 gn4 vbs outp outn vssa lawn_quad_unary
Xquad5 i5 gp5 gn5 vbs outp outn vssa lawn_quad_unary
Xquad6 i6 gp6 gn6 vbs outp outn vssa lawn_quad_unary
Xquad7 i7 gp7 gn7 vbs outp outn vssa lawn_quad_unary
Xquad8 i8 gp8 gn8 vbs outp outn vssa lawn_quad_unary
Xquad9 i9 gp9 gn9 vbs outp outn vssa lawn_quad_unary
Xquad10 i10 gp10 gn10 vbs outp outn vssa lawn_quad_unary
Xquad11 i11 gp11 gn11 vbs outp outn vssa lawn_quad_unary
Xquad12 i12 gp12 gn12 vbs outp outn vssa lawn_quad_unary
Xquad13 i13 gp13 gn13 vbs outp outn vssa lawn_quad_unary
Xquad14 i14 gp14 gn14 vbs outp outn vssa lawn_quad_unary
Xquad15 i15 gp15 gn15 vbs outp outn vssa lawn_quad_unary
Xquad16 i16 gp16 gn16 vbs outp outn vssa lawn_quad_unary
Xquad17 i17 gp17 gn17 vbs outp outn vssa lawn_quad_unary
Xquad18 i18 gp18 gn18 vbs outp outn vssa lawn_quad_unary

.ends lawn_core

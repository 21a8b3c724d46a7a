* 0.25 mm of the coupled pair, data line (d) and clock line (c)
* 50 ohm at 6.75 ps/mm gives 337.5 nH/m and 135 pF/m
.subckt package_section ad ac bd bc vss

* external inductance
ld ad d1 84.38p
lc ac c1 84.38p
kdc ld lc 0.08

* dc resistance, 0.1 ohm/mm
rdcd d1 d2 0.025
rdcc c1 c2 0.025

* skin branches
* r-l corners at 0.3 and 3 GHz keep r within 10% of a sqrt(f) law from 0.3 to 3 GHz.
* the branch values are scaled to give 2.5 dB at 1 GHz with the pad caps (1.34 ohm a section there).
r1d d2 d3 1.177
l1d d2 d3 624.5p
r2d d3 bd 2.327
l2d d3 bd 123.4p
r1c c2 c3 1.177
l1c c2 c3 624.5p
r2c c3 bc 2.327
l2c c3 bc 123.4p

* shunt capacitance
* 94% to vss and 6% to the other line, so each line still sees 33.75 fF
cgd bd vss 31.73f
cgc bc vss 31.73f
cm bd bc 2.025f

* dielectric branches
* tan d 0.02 at 1 GHz, where the r-c corner sits
rlossd bd dd 117.9k
clossd dd vss 1.35f
rlossc bc dc 117.9k
clossc dc vss 1.35f

.ends package_section

.subckt package_pair in_d in_c out_d out_c vss

* pad and esd
cpad_in_d in_d vss 150f
cpad_in_c in_c vss 150f
cpad_out_d out_d vss 150f
cpad_out_c out_c vss 150f

* 6 mm in 24 sections
xs1 in_d in_c d1 c1 vss package_section
xs2 d1 c1 d2 c2 vss package_section
xs3 d2 c2 d3 c3 vss package_section
xs4 d3 c3 d4 c4 vss package_section
xs5 d4 c4 d5 c5 vss package_section
xs6 d5 c5 d6 c6 vss package_section
xs7 d6 c6 d7 c7 vss package_section
xs8 d7 c7 d8 c8 vss package_section
xs9 d8 c8 d9 c9 vss package_section
xs10 d9 c9 d10 c10 vss package_section
xs11 d10 c10 d11 c11 vss package_section
xs12 d11 c11 d12 c12 vss package_section
xs13 d12 c12 d13 c13 vss package_section
xs14 d13 c13 d14 c14 vss package_section
xs15 d14 c14 d15 c15 vss package_section
xs16 d15 c15 d16 c16 vss package_section
xs17 d16 c16 d17 c17 vss package_section
xs18 d17 c17 d18 c18 vss package_section
xs19 d18 c18 d19 c19 vss package_section
xs20 d19 c19 d20 c20 vss package_section
xs21 d20 c20 d21 c21 vss package_section
xs22 d21 c21 d22 c22 vss package_section
xs23 d22 c22 d23 c23 vss package_section
xs24 d23 c23 out_d out_c vss package_section

.ends package_pair

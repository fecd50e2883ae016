* Nukiva input stage
.subckt input_stage vdd vss inp inn a1_inn a2_inn fb1 fb2 a1_out a2_out o1 o2 vbp vbpc trim_up trim_down

* Input amplifiers
* The trim DAC reaches A1 alone: positive codes at its diode-side load node
* ld, negative codes at its output-side node lo. A2's load nodes stay inside.
* Each amplifier's inverting input and output are ports apart from the
* network's fb and o nodes, so that the loop benches can break the loops at
* the drawn cell. The macro joins them.
xa1 vdd vss inp a1_inn a1_out vbp vbpc trim_up trim_down ota
xa2 vdd vss inn a2_inn a2_out vbp vbpc ld2 lo2 ota

* Gain network
xnetwork vss o1 fb1 fb2 o2 input_network
.ends input_stage

.subckt input_network vss o1 fb1 fb2 o2

* R1a, 49 units of 40 kOhm
xr1a1 o1 r1a1 vss rhigh w=2.1u l=60.5u        $ gain unit: 40 kOhm, 127 um2 for 0.1% matching
xr1a2 r1a1 r1a2 vss rhigh w=2.1u l=60.5u
xr1a3 r1a2 r1a3 vss rhigh w=2.1u l=60.5u
xr1a4 r1a3 r1a4 vss rhigh w=2.1u l=60.5u
xr1a5 r1a4 r1a5 vss rhigh w=2.1u l=60.5u
xr1a6 r1a5 r1a6 vss rhigh w=2.1u l=60.5u
xr1a7 r1a6 r1a7 vss rhigh w=2.1u l=60.5u
xr1a8 r1a7 r1a8 vss rhigh w=2.1u l=60.5u
xr1a9 r1a8 r1a9 vss rhigh w=2.1u l=60.5u
xr1a10 r1a9 r1a10 vss rhigh w=2.1u l=60.5u
xr1a11 r1a10 r1a11 vss rhigh w=2.1u l=60.5u
xr1a12 r1a11 r1a12 vss rhigh w=2.1u l=60.5u
xr1a13 r1a12 r1a13 vss rhigh w=2.1u l=60.5u
xr1a14 r1a13 r1a14 vss rhigh w=2.1u l=60.5u
xr1a15 r1a14 r1a15 vss rhigh w=2.1u l=60.5u
xr1a16 r1a15 r1a16 vss rhigh w=2.1u l=60.5u
xr1a17 r1a16 r1a17 vss rhigh w=2.1u l=60.5u
xr1a18 r1a17 r1a18 vss rhigh w=2.1u l=60.5u
xr1a19 r1a18 r1a19 vss rhigh w=2.1u l=60.5u
xr1a20 r1a19 r1a20 vss rhigh w=2.1u l=60.5u
xr1a21 r1a20 r1a21 vss rhigh w=2.1u l=60.5u
xr1a22 r1a21 r1a22 vss rhigh w=2.1u l=60.5u
xr1a23 r1a22 r1a23 vss rhigh w=2.1u l=60.5u
xr1a24 r1a23 r1a24 vss rhigh w=2.1u l=60.5u
xr1a25 r1a24 r1a25 vss rhigh w=2.1u l=60.5u
xr1a26 r1a25 r1a26 vss rhigh w=2.1u l=60.5u
xr1a27 r1a26 r1a27 vss rhigh w=2.1u l=60.5u
xr1a28 r1a27 r1a28 vss rhigh w=2.1u l=60.5u
xr1a29 r1a28 r1a29 vss rhigh w=2.1u l=60.5u
xr1a30 r1a29 r1a30 vss rhigh w=2.1u l=60.5u
xr1a31 r1a30 r1a31 vss rhigh w=2.1u l=60.5u
xr1a32 r1a31 r1a32 vss rhigh w=2.1u l=60.5u
xr1a33 r1a32 r1a33 vss rhigh w=2.1u l=60.5u
xr1a34 r1a33 r1a34 vss rhigh w=2.1u l=60.5u
xr1a35 r1a34 r1a35 vss rhigh w=2.1u l=60.5u
xr1a36 r1a35 r1a36 vss rhigh w=2.1u l=60.5u
xr1a37 r1a36 r1a37 vss rhigh w=2.1u l=60.5u
xr1a38 r1a37 r1a38 vss rhigh w=2.1u l=60.5u
xr1a39 r1a38 r1a39 vss rhigh w=2.1u l=60.5u
xr1a40 r1a39 r1a40 vss rhigh w=2.1u l=60.5u
xr1a41 r1a40 r1a41 vss rhigh w=2.1u l=60.5u
xr1a42 r1a41 r1a42 vss rhigh w=2.1u l=60.5u
xr1a43 r1a42 r1a43 vss rhigh w=2.1u l=60.5u
xr1a44 r1a43 r1a44 vss rhigh w=2.1u l=60.5u
xr1a45 r1a44 r1a45 vss rhigh w=2.1u l=60.5u
xr1a46 r1a45 r1a46 vss rhigh w=2.1u l=60.5u
xr1a47 r1a46 r1a47 vss rhigh w=2.1u l=60.5u
xr1a48 r1a47 r1a48 vss rhigh w=2.1u l=60.5u
xr1a49 r1a48 fb1 vss rhigh w=2.1u l=60.5u

* R1b, 49 units of 40 kOhm
xr1b1 o2 r1b1 vss rhigh w=2.1u l=60.5u        $ same unit as R1a
xr1b2 r1b1 r1b2 vss rhigh w=2.1u l=60.5u
xr1b3 r1b2 r1b3 vss rhigh w=2.1u l=60.5u
xr1b4 r1b3 r1b4 vss rhigh w=2.1u l=60.5u
xr1b5 r1b4 r1b5 vss rhigh w=2.1u l=60.5u
xr1b6 r1b5 r1b6 vss rhigh w=2.1u l=60.5u
xr1b7 r1b6 r1b7 vss rhigh w=2.1u l=60.5u
xr1b8 r1b7 r1b8 vss rhigh w=2.1u l=60.5u
xr1b9 r1b8 r1b9 vss rhigh w=2.1u l=60.5u
xr1b10 r1b9 r1b10 vss rhigh w=2.1u l=60.5u
xr1b11 r1b10 r1b11 vss rhigh w=2.1u l=60.5u
xr1b12 r1b11 r1b12 vss rhigh w=2.1u l=60.5u
xr1b13 r1b12 r1b13 vss rhigh w=2.1u l=60.5u
xr1b14 r1b13 r1b14 vss rhigh w=2.1u l=60.5u
xr1b15 r1b14 r1b15 vss rhigh w=2.1u l=60.5u
xr1b16 r1b15 r1b16 vss rhigh w=2.1u l=60.5u
xr1b17 r1b16 r1b17 vss rhigh w=2.1u l=60.5u
xr1b18 r1b17 r1b18 vss rhigh w=2.1u l=60.5u
xr1b19 r1b18 r1b19 vss rhigh w=2.1u l=60.5u
xr1b20 r1b19 r1b20 vss rhigh w=2.1u l=60.5u
xr1b21 r1b20 r1b21 vss rhigh w=2.1u l=60.5u
xr1b22 r1b21 r1b22 vss rhigh w=2.1u l=60.5u
xr1b23 r1b22 r1b23 vss rhigh w=2.1u l=60.5u
xr1b24 r1b23 r1b24 vss rhigh w=2.1u l=60.5u
xr1b25 r1b24 r1b25 vss rhigh w=2.1u l=60.5u
xr1b26 r1b25 r1b26 vss rhigh w=2.1u l=60.5u
xr1b27 r1b26 r1b27 vss rhigh w=2.1u l=60.5u
xr1b28 r1b27 r1b28 vss rhigh w=2.1u l=60.5u
xr1b29 r1b28 r1b29 vss rhigh w=2.1u l=60.5u
xr1b30 r1b29 r1b30 vss rhigh w=2.1u l=60.5u
xr1b31 r1b30 r1b31 vss rhigh w=2.1u l=60.5u
xr1b32 r1b31 r1b32 vss rhigh w=2.1u l=60.5u
xr1b33 r1b32 r1b33 vss rhigh w=2.1u l=60.5u
xr1b34 r1b33 r1b34 vss rhigh w=2.1u l=60.5u
xr1b35 r1b34 r1b35 vss rhigh w=2.1u l=60.5u
xr1b36 r1b35 r1b36 vss rhigh w=2.1u l=60.5u
xr1b37 r1b36 r1b37 vss rhigh w=2.1u l=60.5u
xr1b38 r1b37 r1b38 vss rhigh w=2.1u l=60.5u
xr1b39 r1b38 r1b39 vss rhigh w=2.1u l=60.5u
xr1b40 r1b39 r1b40 vss rhigh w=2.1u l=60.5u
xr1b41 r1b40 r1b41 vss rhigh w=2.1u l=60.5u
xr1b42 r1b41 r1b42 vss rhigh w=2.1u l=60.5u
xr1b43 r1b42 r1b43 vss rhigh w=2.1u l=60.5u
xr1b44 r1b43 r1b44 vss rhigh w=2.1u l=60.5u
xr1b45 r1b44 r1b45 vss rhigh w=2.1u l=60.5u
xr1b46 r1b45 r1b46 vss rhigh w=2.1u l=60.5u
xr1b47 r1b46 r1b47 vss rhigh w=2.1u l=60.5u
xr1b48 r1b47 r1b48 vss rhigh w=2.1u l=60.5u
xr1b49 r1b48 fb2 vss rhigh w=2.1u l=60.5u

* Rg, 2 units shared by both amplifiers
xrg1 fb1 rgm vss rhigh w=2.1u l=60.5u
xrg2 rgm fb2 vss rhigh w=2.1u l=60.5u

* Feedback capacitors across R1a and R1b
* Each inverting input carries about 4 pF at fast, mostly the pair's gates,
* which with R1 alone would put a common-mode feedback pole near 20 kHz. Cf
* adds a zero at 1/(2 pi R1 Cf), about 80 kHz, so the feedback factor
* flattens at Cf/(Cf + Cin), about 0.2, below the loop's crossover. It costs
* a differential pole near 80 kHz.
xcf1 o1 fb1 cap_cmim w=25.8u l=25.8u          $ 1.0 pF
xcf2 o2 fb2 cap_cmim w=25.8u l=25.8u          $ 1.0 pF
.ends input_network

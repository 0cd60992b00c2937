* Bunif4 modulator

* input strings, R12 and resonator 1 reset
.subckt bunif4_input inp inn vcm x1p x1n v1p v1n v2p v2n cal_mode cal_mode_b vdd vss
* park switches
* In calibration mode the outer ends of Rin and R12 move to vcm, so neither the
* input nor resonator 1 reaches resonator 2 while it oscillates, and the
* loading stays as in operation. 10 um keeps each on-resistance under 0.5% of
* its resistor over the 0.15 to 0.65 V range.
xmiinpn inp cal_mode_b rinp0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmiinpp inp cal_mode rinp0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmcinpn vcm cal_mode rinp0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmcinpp vcm cal_mode_b rinp0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmiinnn inn cal_mode_b rinn0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmiinnp inn cal_mode rinn0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmcinnn vcm cal_mode rinn0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmcinnp vcm cal_mode_b rinn0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmir12pn x1n cal_mode_b r12p0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmir12pp x1n cal_mode r12p0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmcr12pn vcm cal_mode r12p0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmcr12pp vcm cal_mode_b r12p0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmir12nn x1p cal_mode_b r12n0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmir12np x1p cal_mode r12n0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmcr12nn vcm cal_mode r12n0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmcr12np vcm cal_mode_b r12n0 vdd sg13_lv_pmos w=10u l=0.13u ng=4

* input resistors, 138.5 kohm per side
* Ten of Bunif's 13.85 kohm F DAC units give 1.11 times F1's parallel tap
* resistance at full swing (8 uS), which sets the STF at fs/4 to 1 against the
* NRZ pulse's 0.90. The input enters the opposite virtual ground, because F1's
* positive tap drives v1p and the loop needs the input against the feedback.
xrinp1 rinp0 rinp1 vss rppd w=0.5u l=27u b=0
xrinp2 rinp1 rinp2 vss rppd w=0.5u l=27u b=0
xrinp3 rinp2 rinp3 vss rppd w=0.5u l=27u b=0
xrinp4 rinp3 rinp4 vss rppd w=0.5u l=27u b=0
xrinp5 rinp4 rinp5 vss rppd w=0.5u l=27u b=0
xrinp6 rinp5 rinp6 vss rppd w=0.5u l=27u b=0
xrinp7 rinp6 rinp7 vss rppd w=0.5u l=27u b=0
xrinp8 rinp7 rinp8 vss rppd w=0.5u l=27u b=0
xrinp9 rinp8 rinp9 vss rppd w=0.5u l=27u b=0
xrinp10 rinp9 v1n vss rppd w=0.5u l=27u b=0
xrinn1 rinn0 rinn1 vss rppd w=0.5u l=27u b=0
xrinn2 rinn1 rinn2 vss rppd w=0.5u l=27u b=0
xrinn3 rinn2 rinn3 vss rppd w=0.5u l=27u b=0
xrinn4 rinn3 rinn4 vss rppd w=0.5u l=27u b=0
xrinn5 rinn4 rinn5 vss rppd w=0.5u l=27u b=0
xrinn6 rinn5 rinn6 vss rppd w=0.5u l=27u b=0
xrinn7 rinn6 rinn7 vss rppd w=0.5u l=27u b=0
xrinn8 rinn7 rinn8 vss rppd w=0.5u l=27u b=0
xrinn9 rinn8 rinn9 vss rppd w=0.5u l=27u b=0
xrinn10 rinn9 v1p vss rppd w=0.5u l=27u b=0

* R12, 49 kohm per side
* 5.1 times Rn sets resonator 2's swing near 0.25 V a side at -6 dBFS, from an
* ideal loop in which resonator 2 peaks at 47.5 times one F1 unit through Rn.
* Each resistor crosses over: x1n feeds v2p, because resonator 2 must see
* resonator 1's output inverted against F2's own pulses. w=2u as Rn, whose
* ratio to R12 is resonator 2's gain.
xr12p1 r12p0 r12p1 vss rppd w=2u l=94.75u b=0
xr12p2 r12p1 r12p2 vss rppd w=2u l=94.75u b=0
xr12p3 r12p2 r12p3 vss rppd w=2u l=94.75u b=0
xr12p4 r12p3 v2p vss rppd w=2u l=94.75u b=0
xr12n1 r12n0 r12n1 vss rppd w=2u l=94.75u b=0
xr12n2 r12n1 r12n2 vss rppd w=2u l=94.75u b=0
xr12n3 r12n2 r12n3 vss rppd w=2u l=94.75u b=0
xr12n4 r12n3 v2n vss rppd w=2u l=94.75u b=0

* resonator 1 reset
* Closed in calibration mode, so resonator 1 stays at rest whatever its damping.
* Minimum length for about 1.2 kohm across each Cn. Off, it couples 0.002 fF
* across Cn (AC at 8 MHz, tt, gate low), far under the 1.3 fF that is 0.1% of
* Cn at code 0, and its junctions load the nodes to ground only.
xmrst1 x1n cal_mode v1p vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrst2 x1p cal_mode v1n vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bunif4_input

* bias split
.subckt bunif4_bias ibias ibias1 ibias2 vdd vss
* Each core's op-amp sinks 10 uA through its own reference diode, so the pin's
* 10 uA is copied once to each core.
xmbd ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=1 ; 10 uA diode, as the op-amp's
xmbc pmirror ibias vss vss sg13_lv_nmos w=10u l=2u ng=2 ; 20 uA into the PMOS diode
xmbp pmirror pmirror vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ; long L for output resistance, about 0.3 V overdrive
xmb1 ibias1 pmirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; 10 uA to resonator 1
xmb2 ibias2 pmirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ; 10 uA to resonator 2
.ends bunif4_bias

.subckt bunif4_mod clk rst_n inp inn vrefp vrefn vcm ibias d0 d1 d2 d3 d4 osc cal_mode cal_bit dout vdd vss

* input network and bias split
* Both are subcircuits, so that resonator 2's op-amp testbench places the same devices.
xcalinv cal_mode_b cal_mode vdd vss sg13g2_inv_1
xinput inp inn vcm x1p x1n v1p v1n v2p v2n cal_mode cal_mode_b vdd vss bunif4_input
xbias ibias ibias1 ibias2 vdd vss bunif4_bias

* resonators
xres1 v1p v1n v1p v1n x1p x1n vcm ibias1 d0 d1 d2 d3 d4 vss vdd vss bunif_res
xres2 v2p v2n v2p v2n x2p x2n vcm ibias2 d0 d1 d2 d3 d4 osc vdd vss bunif_res

* feedback DACs
* F2 runs at scale times F1's swing on the same strings, first the ideal k1*k2
* over k1 through R12 (2.97). make fit4 rewrites it between the marker lines.
xfdac1 a0 a1 a2 a3 a4 a5 a6 a0b a1b a2b a3b a4b a5b a6b v1p v1n vrefp vrefn vdd vss bunif_fdac7 scale=1
* F2 scale begins
xfdac2 b0 b1 b2 b3 b4 b5 b6 b0b b1b b2b b3b b4b b5b b6b v2p v2n vrefp vrefn vdd vss bunif_fdac7 scale=2.5231
* F2 scale ends
xfcdac c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b x1p x1n x2p x2n sp sn vrefp vrefn vdd vss bunif_fcdac7

* quantizer and delay line
xcomp clk sp sn q qb vdd vss bunif_comp
xdelay clk rst_n q qb cal_mode cal_bit dout a0 a1 a2 a3 a4 a5 a6 a0b a1b a2b a3b a4b a5b a6b b0 b1 b2 b3 b4 b5 b6 b0b b1b b2b b3b b4b b5b b6b c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b vdd vss bunif_delay7

* reference decoupling
* The reference inverters and the F DAC dividers draw their charge from these
* caps at every clock edge, not from the pins' bond wires.
xcdrefp vrefp vss cap_cmim w=36.5u l=36.5u
xcdrefn vrefn vss cap_cmim w=36.5u l=36.5u
xcdvcm vcm vss cap_cmim w=36.5u l=36.5u

* top-level wiring
xcw1 v1p vss cparasitic c=20f
xcw2 v1n vss cparasitic c=20f
xcw3 v2p vss cparasitic c=20f
xcw4 v2n vss cparasitic c=20f
xcw5 x1p vss cparasitic c=10f
xcw6 x1n vss cparasitic c=10f
xcw7 x2p vss cparasitic c=10f
xcw8 x2n vss cparasitic c=10f
xcw9 sp vss cparasitic c=10f
xcw10 sn vss cparasitic c=10f
.ends bunif4_mod

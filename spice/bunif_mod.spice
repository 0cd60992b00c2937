* Bunif modulator
.subckt bunif_mod clk rst_n inp inn vrefp vrefn vcm ibias d0 d1 d2 d3 d4 osc cal_mode cal_bit dout vdd vss

* input park switches
* In calibration mode the outer ends of Rin move from the inputs to vcm, so a
* signal at start-up cannot pull the oscillator while the loading stays as in
* operation. NMOS carries the 0.23 to 0.58 V input range; 10 um keeps its
* on-resistance under 0.5% of Rin.
xcalinv cal_mode_b cal_mode vdd vss sg13g2_inv_1
xminp inp cal_mode_b rinp0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmipp inp cal_mode rinp0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmcnp vcm cal_mode rinp0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmcpp vcm cal_mode_b rinp0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xminn inn cal_mode_b rinn0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmipn inn cal_mode rinn0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmcnn vcm cal_mode rinn0 vss sg13_lv_nmos w=10u l=0.13u ng=4
xmcpn vcm cal_mode_b rinn0 vdd sg13_lv_pmos w=10u l=0.13u ng=4

* input resistors, 5.25 F DAC units per side
* The input enters the opposite virtual ground, because the F DAC's positive
* tap drives xp and the loop needs the input against the feedback. Five units
* in series with four in parallel give 5.25 units, which centres the recovered
* tone that read +0.4 dB with five.
xrinp1 rinp0 rinp1 vss rppd w=0.5u l=27u b=0
xrinp2 rinp1 rinp2 vss rppd w=0.5u l=27u b=0
xrinp3 rinp2 rinp3 vss rppd w=0.5u l=27u b=0
xrinp4 rinp3 rinp4 vss rppd w=0.5u l=27u b=0
xrinp5 rinp4 rinp5 vss rppd w=0.5u l=27u b=0
xrinp6 rinp5 xn vss rppd w=0.5u l=27u b=0
xrinp7 rinp5 xn vss rppd w=0.5u l=27u b=0
xrinp8 rinp5 xn vss rppd w=0.5u l=27u b=0
xrinp9 rinp5 xn vss rppd w=0.5u l=27u b=0
xrinn1 rinn0 rinn1 vss rppd w=0.5u l=27u b=0
xrinn2 rinn1 rinn2 vss rppd w=0.5u l=27u b=0
xrinn3 rinn2 rinn3 vss rppd w=0.5u l=27u b=0
xrinn4 rinn3 rinn4 vss rppd w=0.5u l=27u b=0
xrinn5 rinn4 rinn5 vss rppd w=0.5u l=27u b=0
xrinn6 rinn5 xp vss rppd w=0.5u l=27u b=0
xrinn7 rinn5 xp vss rppd w=0.5u l=27u b=0
xrinn8 rinn5 xp vss rppd w=0.5u l=27u b=0
xrinn9 rinn5 xp vss rppd w=0.5u l=27u b=0

* resonator
xres xp xn xp xn outp outn vcm ibias d0 d1 d2 d3 d4 osc vdd vss bunif_res

* feedback DACs
xfdac t0 t1 t2 t3 t0b t1b t2b t3b xp xn vrefp vrefn vdd vss bunif_fdac
xfcdac c0 c1 c2 c3 c0b c1b c2b c3b outp outn sp sn vrefp vrefn vdd vss bunif_fcdac

* quantizer and delay line
xcomp clk sp sn q qb vdd vss bunif_comp
xdelay clk rst_n q qb cal_mode cal_bit dout t0 t1 t2 t3 t0b t1b t2b t3b c0 c1 c2 c3 c0b c1b c2b c3b vdd vss bunif_delay

* reference decoupling
* The DAC reference inverters draw their charge from these caps at every
* clock edge, not from the pins' bond wires.
xcdrefp vrefp vss cap_cmim w=36.5u l=36.5u
xcdrefn vrefn vss cap_cmim w=36.5u l=36.5u
xcdvcm vcm vss cap_cmim w=36.5u l=36.5u

* top-level wiring
xcw1 xp vss cparasitic c=20f
xcw2 xn vss cparasitic c=20f
xcw3 sp vss cparasitic c=10f
xcw4 sn vss cparasitic c=10f
.ends bunif_mod

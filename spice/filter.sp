.subckt filter vdd vss ibias vcm inap inan inbp inbn outp outn pd_b clamp clamp_b
xnetwork vss inap inan inbp inbn sump sumn outp outn cms filter_network
xamp vdd vss ibias vcm cms sump sumn outp outn pd_b clamp clamp_b opamp
.ends filter

* The passives sit apart from the op-amp so that opamp_loop can break both of its loops at the pins.
.subckt filter_network vss inap inan inbp inbn sump sumn outp outn cms

* INPUT RESISTORS
* Each is four 100k units in series, sized for 0.02% bank-to-bank gain sigma.
* The inputs cross here because the multiple-feedback stage inverts.
xra1 inan rap1 vss rppd w=2.2u l=848u b=0
xra2 rap1 rap2 vss rppd w=2.2u l=848u b=0
xra3 rap2 rap3 vss rppd w=2.2u l=848u b=0
xra4 rap3 midp vss rppd w=2.2u l=848u b=0
xrb1 inbn rbp1 vss rppd w=2.2u l=848u b=0
xrb2 rbp1 rbp2 vss rppd w=2.2u l=848u b=0
xrb3 rbp2 rbp3 vss rppd w=2.2u l=848u b=0
xrb4 rbp3 midp vss rppd w=2.2u l=848u b=0
xra5 inap ran1 vss rppd w=2.2u l=848u b=0
xra6 ran1 ran2 vss rppd w=2.2u l=848u b=0
xra7 ran2 ran3 vss rppd w=2.2u l=848u b=0
xra8 ran3 midn vss rppd w=2.2u l=848u b=0
xrb5 inbp rbn1 vss rppd w=2.2u l=848u b=0
xrb6 rbn1 rbn2 vss rppd w=2.2u l=848u b=0
xrb7 rbn2 rbn3 vss rppd w=2.2u l=848u b=0
xrb8 rbn3 midn vss rppd w=2.2u l=848u b=0

* FEEDBACK RESISTORS
* Five units against four set the bank gain of 1.25 by ratio alone.
xrf1 outp rfp1 vss rppd w=2.2u l=848u b=0
xrf2 rfp1 rfp2 vss rppd w=2.2u l=848u b=0
xrf3 rfp2 rfp3 vss rppd w=2.2u l=848u b=0
xrf4 rfp3 rfp4 vss rppd w=2.2u l=848u b=0
xrf5 rfp4 midp vss rppd w=2.2u l=848u b=0
xrf6 outn rfn1 vss rppd w=2.2u l=848u b=0
xrf7 rfn1 rfn2 vss rppd w=2.2u l=848u b=0
xrf8 rfn2 rfn3 vss rppd w=2.2u l=848u b=0
xrf9 rfn3 rfn4 vss rppd w=2.2u l=848u b=0
xrf10 rfn4 midn vss rppd w=2.2u l=848u b=0

* SUMMING NODE RESISTORS
xrs1 midp sumn vss rppd w=2.2u l=848u b=0
xrs2 midn sump vss rppd w=2.2u l=848u b=0

* CAPACITORS
* The resistor chains put about as much capacitance on midp and midn as xc1 does, and
* add excess phase. xc1 to xc3 were therefore set by simulation for f0 = 250 kHz and
* Q = 0.6 in a second-order fit below 25 kHz. Q read from the gain at f0 comes out 0.65.
xc1 midp midn cap_cmim w=30.7u l=30.7u
xc2 outp sumn cap_cmim w=27.8u l=27.8u
xc3 outn sump cap_cmim w=27.8u l=27.8u

* COMMON-MODE SENSE
* 110k per side; the capacitors cancel the pole that the sense node and the op-amp's gate make.
xrs3 outp cms vss rppd w=2e-6 l=846e-6 b=0
xrs4 outn cms vss rppd w=2e-6 l=846e-6 b=0
xcs1 outp cms cap_cmim w=25e-6 l=25e-6
xcs2 outn cms cap_cmim w=25e-6 l=25e-6

* WIRE LOADS
xcw1 midp vss cparasitic C=30f
xcw2 midn vss cparasitic C=30f
xcw3 sump vss cparasitic C=20f
xcw4 sumn vss cparasitic C=20f
xcw5 outp vss cparasitic C=50f
xcw6 outn vss cparasitic C=50f
.ends filter_network

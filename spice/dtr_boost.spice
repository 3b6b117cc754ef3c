* dtr_boost
.subckt dtr_boost vdd vss gate vout vref ibias ntail arm
* ARMING
* Minimum inverter: it drives one switch gate
xinvp armb arm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn armb arm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds the comparator's output high until armed, so the kick stays off
xhold pb arm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds the kick node at 0 V until armed, so the boost is armed empty
xclear k armb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Holds the drain off until armed
xholdup up armb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIP COMPARATOR
* 8 uA: four 4/4 um units, each twice the W/L of the 2/4 um bias diode. It turns pb over
* within a few ns of the threshold.
xtail tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 units on vout against 2 on vref: the vref side wins only once vout is well below vref. In
* weak inversion that would be n UT ln 2.5, but the units sit in moderate inversion, so the
* threshold is about 40 to 65 mV over the corners, well above the rail's static error
xinv tail vout dv vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinr tail vref pb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/1 um mirror: small, so pb turns over fast. A 4/2 um mirror cut the threshold's spread but
* slowed the kick enough to let the sag after a release fire it.
xmd dv dv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo pb dv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICK
* 4/0.5 um lifts the kick plate to vdd in about 20 ns
xkick k pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 27 x 27 um, about 1.5 pF: a 3 V swing puts 4.4 pC on the gate at once, the charge of 40 uA
* for 100 ns. Bottom plate on the kick node, which is driven.
xck k gate sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* RETURN
* A 32nd of the tail by ratio, 0.1 uA at 0.1 mA and 6 uA at 10 mA; with xret's drain high it
* measures 0.036 to 0.056 of the tail in the model bench's run of this block. It must stay well
* under what the pair can source near the threshold, or after a burst the return drags the rail
* back to the threshold and the kick fires again and again. The plate then empties over some
* 40 us at 0.1 mA and under 1 us at 10 mA, with the rail a few mV low meanwhile.
* Five tail units copy it, and a PMOS mirror turns it into a wide diode, so that xret is in
* weak inversion: at rest it holds the plate at 0 V through a few kohm at 10 mA, which keeps
* the plate's RC well below the loop's crossing.
xrcopy rp ntail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd rp rp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpo rn rp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnd rn rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xret k rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OVERSHOOT COMPARATOR
* The mirror image of the dip comparator on a PMOS pair, so that its output up swings from vss:
* 5 units on vout against 2 on vref, and up rises once vout is as far above vref as the kick
* fires below it. Its 8 uA tail is a 1:4 PMOS copy of a 2 uA sink from ibias.
xpbn pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbd pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpinv dd vout ptail vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpinr up vref ptail vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/1 um mirror, as in the dip comparator
xnmd dd dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnmo up dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRAIN
* Empties the plate in tens of ns while the rail is high, so the kick's charge leaves the gate
* when it lifts the rail after a short pulse, and not at the slow return's pace.
xdrain k up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dtr_boost

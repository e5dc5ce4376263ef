* ==============================================================================
* clockgen.spice   Clock receiver and non-overlapping two-phase generator
* ==============================================================================

.subckt clockgen clk p1 p1b p1e p2 p2b p2e vdd vss

* --------------------------------------------------------------------------
* Receiver
* --------------------------------------------------------------------------
* sense is held at the replica trip point through rbias, so the slicer
* switches at the mean of clk rather than at a fixed fraction of vdd.
* The bias time constant is about 0.28 us at tt. In slow mode sense droops
* towards trip during each 200 ns half period and then jumps by the full
* coupled step, so the two divider caps cut the step to 0.55 of clk and keep
* sense inside the rails at ff_cold. The divider is split between vss and vdd
* so that sense follows trip while vdd ramps at power-up.

xccoup    sense  clk    cap_cmim w=16u l=16u                     ; top plate on sense, 0.39 pF
xcattlo   sense  vss    cap_cmim w=10u l=10u                     ; 0.15 pF divider
xcatthi   sense  vdd    cap_cmim w=10u l=10u                     ; 0.15 pF divider
xrbias    trip   sense  vss      rhigh w=0.5u l=34u b=3          ; about 0.41 Mohm at tt

* replica, long channel to keep its standing current near 13 uA (tt)
xnrep     trip   trip   vss  vss sg13_hv_nmos w=0.5u  l=2u
xprep     trip   trip   vdd  vdd sg13_hv_pmos w=1.5u  l=2u

* slicer, short channel with its trip point within 25 mV of the replica
xnslice   slice  sense  vss  vss sg13_hv_nmos w=1.5u  l=0.45u
xpslice   slice  sense  vdd  vdd sg13_hv_pmos w=3u    l=0.4u

* --------------------------------------------------------------------------
* Balanced split
* --------------------------------------------------------------------------
* flip goes through an inverter and pass through an always-on pass gate, so
* both reach the latch one stage after steer. The steer NMOS width trims the
* sampling skew by 7 to 10 ps per 0.1 um.

xnsteer   steer  slice  vss  vss sg13_hv_nmos w=1.15u l=0.45u        ; skew trim
xpsteer   steer  slice  vdd  vdd sg13_hv_pmos w=2u    l=0.4u
xnflip    flip   steer  vss  vss sg13_hv_nmos w=0.6u  l=0.45u
xpflip    flip   steer  vdd  vdd sg13_hv_pmos w=1.2u  l=0.4u
xnpass    pass   vdd    steer vss sg13_hv_nmos w=0.5u l=0.45u        ; sized against flip
xppass    pass   vss    steer vdd sg13_hv_pmos w=1.25u l=0.4u

* --------------------------------------------------------------------------
* Phase 1 (clk high)
* --------------------------------------------------------------------------

* latch, falls on flip rising
xnlatch1a latch1 flip   vss      vss sg13_hv_nmos w=1u   l=0.45u
xnlatch1b latch1 back2  vss      vss sg13_hv_nmos w=1u   l=0.45u
xplatch1a lmid1  flip   vdd      vdd sg13_hv_pmos w=3u   l=0.4u
xplatch1b latch1 back2  lmid1    vdd sg13_hv_pmos w=3u   l=0.4u

* early phase, rises with split1 so that p1e and p1 rise together
xnearly1a early1 latch1 emid1    vss sg13_hv_nmos w=3u   l=0.45u
xnearly1b emid1  split1 vss      vss sg13_hv_nmos w=3u   l=0.45u
xpearly1a early1 latch1 vdd      vdd sg13_hv_pmos w=4u   l=0.4u
xpearly1b early1 split1 vdd      vdd sg13_hv_pmos w=4u   l=0.4u
xnp1e     p1e    early1 vss      vss sg13_hv_nmos w=5u   l=0.45u
xpp1e     p1e    early1 vdd      vdd sg13_hv_pmos w=12u  l=0.4u

* late phase, the stacked pull-up sets the early lead
xnlate1   late1  latch1 vss      vss sg13_hv_nmos w=1.2u l=0.45u ng=2
xplate1a  tmid1  latch1 vdd      vdd sg13_hv_pmos w=3u   l=0.4u   ; stacked for lead
xplate1b  late1  latch1 tmid1    vdd sg13_hv_pmos w=3u   l=0.4u
xnsplit1  split1 late1  vss      vss sg13_hv_nmos w=1u   l=0.45u
xpsplit1  split1 late1  vdd      vdd sg13_hv_pmos w=2.5u l=0.4u
xninv1    inv1   split1 vss      vss sg13_hv_nmos w=1.5u l=0.45u
xpinv1    inv1   split1 vdd      vdd sg13_hv_pmos w=5u   l=0.4u
xnpass1   pass1  vdd    split1   vss sg13_hv_nmos w=1.5u l=0.45u  ; aligns p1b with p1
xppass1   pass1  vss    split1   vdd sg13_hv_pmos w=4u   l=0.4u
xnp1      p1     inv1   vss      vss sg13_hv_nmos w=7u   l=0.45u
xpp1      p1     inv1   vdd      vdd sg13_hv_pmos w=12u  l=0.4u
xnp1b     p1b    pass1  vss      vss sg13_hv_nmos w=5u   l=0.45u
xpp1b     p1b    pass1  vdd      vdd sg13_hv_pmos w=14u  l=0.4u

* non-overlap feedback, taken from p1b so that phase 2 waits for the loads
xnback1   back1  p1b    vss      vss sg13_hv_nmos w=1.5u l=0.45u
xpback1   back1  p1b    vdd      vdd sg13_hv_pmos w=3.5u l=0.4u

* --------------------------------------------------------------------------
* Phase 2 (clk low)
* --------------------------------------------------------------------------

xnlatch2a latch2 pass   vss      vss sg13_hv_nmos w=1u   l=0.45u
xnlatch2b latch2 back1  vss      vss sg13_hv_nmos w=1u   l=0.45u
xplatch2a lmid2  pass   vdd      vdd sg13_hv_pmos w=3u   l=0.4u
xplatch2b latch2 back1  lmid2    vdd sg13_hv_pmos w=3u   l=0.4u

xnearly2a early2 latch2 emid2    vss sg13_hv_nmos w=3u   l=0.45u
xnearly2b emid2  split2 vss      vss sg13_hv_nmos w=3u   l=0.45u
xpearly2a early2 latch2 vdd      vdd sg13_hv_pmos w=4u   l=0.4u
xpearly2b early2 split2 vdd      vdd sg13_hv_pmos w=4u   l=0.4u
xnp2e     p2e    early2 vss      vss sg13_hv_nmos w=5u   l=0.45u
xpp2e     p2e    early2 vdd      vdd sg13_hv_pmos w=12u  l=0.4u

xnlate2   late2  latch2 vss      vss sg13_hv_nmos w=1.2u l=0.45u ng=2
xplate2a  tmid2  latch2 vdd      vdd sg13_hv_pmos w=3u   l=0.4u
xplate2b  late2  latch2 tmid2    vdd sg13_hv_pmos w=3u   l=0.4u
xnsplit2  split2 late2  vss      vss sg13_hv_nmos w=1u   l=0.45u
xpsplit2  split2 late2  vdd      vdd sg13_hv_pmos w=2.5u l=0.4u
xninv2    inv2   split2 vss      vss sg13_hv_nmos w=1.5u l=0.45u
xpinv2    inv2   split2 vdd      vdd sg13_hv_pmos w=5u   l=0.4u
xnpass2   pass2  vdd    split2   vss sg13_hv_nmos w=1.5u l=0.45u
xppass2   pass2  vss    split2   vdd sg13_hv_pmos w=4u   l=0.4u
xnp2      p2     inv2   vss      vss sg13_hv_nmos w=7u   l=0.45u
xpp2      p2     inv2   vdd      vdd sg13_hv_pmos w=12u  l=0.4u
xnp2b     p2b    pass2  vss      vss sg13_hv_nmos w=5u   l=0.45u
xpp2b     p2b    pass2  vdd      vdd sg13_hv_pmos w=14u  l=0.4u

xnback2   back2  p2b    vss      vss sg13_hv_nmos w=1.5u l=0.45u
xpback2   back2  p2b    vdd      vdd sg13_hv_pmos w=3.5u l=0.4u

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------

cw_p1     p1     vss    25f
cw_p1b    p1b    vss    25f
cw_p1e    p1e    vss    25f
cw_p2     p2     vss    25f
cw_p2b    p2b    vss    25f
cw_p2e    p2e    vss    25f

.ends clockgen

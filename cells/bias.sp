* bias: reference mirrors, tail trim, vcm and vqb replicas, power-down, supply level and bias-good flag
* Junction areas and perimeters: as, ad, ps and pd are left at 0 on every MOS, so the
* kit's sg13_lv subcircuit fills them from w and ng.
.subckt bias vdd vss iref en enb trim2 trim1 trim0 vbn vcm vqb bias_ok

* REFERENCE INPUT
* iref is opened in power-down, so the system's mirror carries no current. The switch is
* a pMOS, because iref sits near vdd and an nMOS dropped 0.4 V at slow_cold.
xsref nc enb iref vdd sg13_lv_pmos w=4u l=0.5u
xnc nc nc nr vss sg13_lv_nmos w=20u l=2u ng=25
xnr nr nr vss vss sg13_lv_nmos w=20u l=2u ng=25
xpdnc nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdnr nr enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NMOS MIRROR
* 0.8 um fingers throughout, and cascoded from the stacked diodes, because in weak
* inversion the drain voltage alone moved the copies by 30%
xnm nm1 nr vss vss sg13_lv_nmos w=19.2u l=2u ng=24     ; 9.6 uA into the pMOS master
xnmc pg nc nm1 vss sg13_lv_nmos w=19.2u l=2u ng=24
xnb nb1 nr vss vss sg13_lv_nmos w=4.8u l=2u ng=6       ; 2.4 uA for the cascode bias
xnbc pcas nc nb1 vss sg13_lv_nmos w=4.8u l=2u ng=6

* PMOS MASTER AND CASCODE BIAS
* 0.6 um fingers of 0.3 uA each in every copy, since the copies' width alone moved
* their ratio by 15%. pcas sits about one saturation voltage below the master's gate.
xpm pm1 pg vdd vdd sg13_lv_pmos w=19.2u l=2u ng=32
xpmc pg pcas pm1 vdd sg13_lv_pmos w=19.2u l=1u ng=32
xpb pcas pcas vdd vdd sg13_lv_pmos w=1u l=4u
xpupg pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpupc pcas en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* TAIL BIAS
* 4.8 uA base and 0.3, 0.6, 1.2 uA trim bits, so code 100 gives 6 uA and each step 5%
xpt pt1 pg vdd vdd sg13_lv_pmos w=9.6u l=2u ng=16
xptc vbn pcas pt1 vdd sg13_lv_pmos w=9.6u l=1u ng=16
xpt0 pt01 pg vdd vdd sg13_lv_pmos w=0.6u l=2u
xpt0c pt02 pcas pt01 vdd sg13_lv_pmos w=0.6u l=1u
xst0 pt02 trim0 vbn vss sg13_lv_nmos w=1u l=0.13u
xpt1 pt11 pg vdd vdd sg13_lv_pmos w=1.2u l=2u ng=2
xpt1c pt12 pcas pt11 vdd sg13_lv_pmos w=1.2u l=1u ng=2
xst1 pt12 trim1 vbn vss sg13_lv_nmos w=1u l=0.13u
xpt2 pt21 pg vdd vdd sg13_lv_pmos w=2.4u l=2u ng=4
xpt2c pt22 pcas pt21 vdd sg13_lv_pmos w=2.4u l=1u ng=4
xst2 pt22 trim2 vbn vss sg13_lv_nmos w=1u l=0.13u
* diode of the same size as a gm_cell tail
xnbn vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=2
xpdbn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* VCM REPLICA
* One side of the input pair at a quarter of its W/L (upper device W/4, lower device
* 4L) and 6 uA, over 10 kOhm of rppd. The extra overdrive grows with temperature and
* fast process as the tails' VDSsat does (97 mV at slow_cold, 151 mV at fast_hot), so
* vcm stays between 0.64 V (fast_hot) and 0.68 V (slow_cold). With the pair's own W/L
* over 36 kOhm it fell from 0.71 V to 0.58 V, and the tails were 35 mV short at
* fast_hot, trim 111 (gm_cell bench operating point).
xpv pv1 pg vdd vdd sg13_lv_pmos w=12u l=2u ng=20
xpvc vcm pcas pv1 vdd sg13_lv_pmos w=12u l=1u ng=20
xnvu vcm vcm vm vss sg13_lv_nmos w=2u l=1u
xnvl vm vcm vs vss sg13_lv_nmos w=1.5u l=6u
xrv vs vss vss rppd w=0.5u l=20u

* VQB REPLICA
* Three gm_cell loads in parallel, with their gate shifted by the drop on xrq, so vqb
* sits 0.17 to 0.18 V below the loads' common-mode gate over process and temperature
* (trim 100, gm_cell bench operating point). The replica carries about 21 uA, because
* vqb charges the eight QFG nodes (5 pF) until release: at one load's current it was
* still 6 mV from its final value 1.4 us after enable.
* - Three loads for about 3.5 loads' current, so their extra overdrive raises the
*   shift at hot, where M1 needs it, and lowers it at cold, where M2 does.
* - The sink is mostly an untrimmed copy of the reference with one tail's copy beside
*   it, so the shift grows only a little with the trim code. With the whole sink on
*   vbn the shift grew with the tail current, and M2 was -3.4 mV short at slow_cold,
*   trim 111, while M1 was -3.1 mV short at fast_hot with 1.14 V, trim 000.
* xrq balances M1 against M2 with slow MOS, fast passives, 85 C and 1.14 V at trim 111,
* where the two have the least margin between them (gm_cell bench).
xm1r xr cmir vdd vdd sg13_lv_pmos w=48u l=2.5u ng=6
xm2r cmir vqb xr vdd sg13_lv_pmos w=33u l=0.18u ng=3
xrq cmir vqb vss rppd w=2u l=56u
* The sink is cascoded, since the QFG nodes follow the supply through C_2 and cmi
* while an uncascoded sink let vqb follow it by only 0.83 (a 50 mV step left every
* node 8 mV off in a trial wake-bench run with the step, tt).
xnq nq nr nqs vss sg13_lv_nmos w=33.6u l=2u ng=42
xnqt nq vbn nqs vss sg13_lv_nmos w=16u l=2u ng=2
xnqc vqb vbq nq vss sg13_lv_nmos w=32u l=0.5u ng=8
* Power-down switch at the foot of the sink. With the cascode as the switch, the
* stack leaked 0.21 uA at fast_hot with 1.29 V across it, and a longer cascode
* leaked more. Three stacked devices leak 10 nA (pd bench, fast_hot).
xsq nqs en vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* cascode bias: a long diode on one 0.3 uA copy leaves the sink 0.15 to 0.24 V
* (slow_cold to fast_hot, gm_cell bench operating point), and xsq drops under 1 mV
xpq pq1 pg vdd vdd sg13_lv_pmos w=0.6u l=2u
xpqc vbq pcas pq1 vdd sg13_lv_pmos w=0.6u l=1u
xnbq vbq vbq vss vss sg13_lv_nmos w=0.3u l=16u
xpdbq vbq enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* 1 pF against the release edges' charge, which kicked the bare node by 17 mV
xcq vqb vss cap_cmim w=26u l=26u
* power-down: the replica's top is cut off, since its tail alone leaked 0.2 uA at fast_hot
xpuq cmir en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* BIAS-GOOD COMPARATOR
* 6 fingers and two of the trim bits against half a tail, so bias_ok rises once the
* tails carry 75 to 80% of their current at any trim code
xpk pk1 pg vdd vdd sg13_lv_pmos w=3.6u l=2u ng=6
xpkc cmp pcas pk1 vdd sg13_lv_pmos w=3.6u l=1u ng=6
xpk1 pk11 pg vdd vdd sg13_lv_pmos w=0.6u l=2u
xpk1c pk12 pcas pk11 vdd sg13_lv_pmos w=0.6u l=1u
xsk1 pk12 trim1 cmp vss sg13_lv_nmos w=1u l=0.13u
xpk2 pk21 pg vdd vdd sg13_lv_pmos w=1.2u l=2u ng=2
xpk2c pk22 pcas pk21 vdd sg13_lv_pmos w=1.2u l=1u ng=2
xsk2 pk22 trim2 cmp vss sg13_lv_nmos w=1u l=0.13u
xnk cmpk vbn vss vss sg13_lv_nmos w=8u l=2u
xsk cmp en cmpk vss sg13_lv_nmos w=2u l=0.13u   ; opens in power-down, since xnk leaked 0.1 uA at fast_hot under the pull-up
xpuk cmp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SUPPLY-RAMP DETECTOR
* A rising supply drives C dV/dt through xcr into the diode xrd, and xrm1-3 mirror it
* three times against a 0.3 uA copy at rampn. Above about 25 mV/us (4 pF) rampn falls,
* ramp rises and xrk holds bias_ok low, so the sequencer stays in reset until the
* supply stops rising. This sees a 50 us power-on ramp and the tail of an RC rise
* (tau 5 us) to within about 55 mV of its end, which a 1:1 mirror missed (release at
* 0.63 V and at 0.99 V, startup_slow bench, tt). The diode's current has to decay by the mirror ratio after the ramp,
* and that sets the recovery (about 2 us after a 10 us ramp), so the gain is not
* higher. The level detector below does not replace it, because the supply can keep
* rising well past the level.
xcr vdd rd cap_cmim w=52u l=52u
xrd rd rd vss vss sg13_lv_nmos w=2u l=2u
xrm1 rampn rd vss vss sg13_lv_nmos w=2u l=2u
xrm2 rampn rd vss vss sg13_lv_nmos w=2u l=2u
xrm3 rampn rd vss vss sg13_lv_nmos w=2u l=2u
xrp rp1 pg vdd vdd sg13_lv_pmos w=0.6u l=2u
xrpc rampn pcas rp1 vdd sg13_lv_pmos w=0.6u l=1u
* long devices, since rampn moves slowly and a short inverter would draw crowbar current
xrin ramp rampn vss vss sg13_lv_nmos w=0.3u l=1u
xrip ramp rampn vdd vdd sg13_lv_pmos w=0.3u l=1u
xrk okn ramp vss vss sg13_lv_nmos w=1u l=0.13u
* power-down: rampn held at vdd, since with the copy and the mirror both off it floated
xpur rampn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SUPPLY-LEVEL DETECTOR
* xlk holds bias_ok low until 3/7 of vdd passes the VGS of xlc at 0.9 uA. xlc runs near
* its zero-temperature-coefficient current, so the level follows the process only, from
* 0.90 V at ff to 1.04 V at ss over -40 to 85 C (trial dc sweep of this block,
* schematic). On a slow ramp the CMFB holds the output common mode from about 0.85 V at
* fast_hot. Only the divider's ratio matters, and rhigh keeps it short. The switch is
* at the top, so an open switch reads as a low supply.
xlsw ltop enb vdd vdd sg13_lv_pmos w=1u l=0.5u
xld1 ltop ld1 vss rhigh w=0.5u l=63u
xld2 ld1 ld2 vss rhigh w=0.5u l=63u
xld3 ld2 ld3 vss rhigh w=0.5u l=63u
xld4 ld3 tap vss rhigh w=0.5u l=63u
xld5 tap ld5 vss rhigh w=0.5u l=63u
xld6 ld5 ld6 vss rhigh w=0.5u l=63u
xld7 ld6 vss vss rhigh w=0.5u l=63u
xlp lp1 pg vdd vdd sg13_lv_pmos w=1.8u l=2u ng=3
xlpc lvl pcas lp1 vdd sg13_lv_pmos w=1.8u l=1u ng=3
xlc lvl tap vss vss sg13_lv_nmos w=2u l=20u
* power-down: lvl held low, since with the copy and xlc both off it floated
xpdl lvl enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xlin lvlb lvl vss vss sg13_lv_nmos w=0.3u l=1u
xlip lvlb lvl vdd vdd sg13_lv_pmos w=0.3u l=1u
xl2n low lvlb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl2p low lvlb vdd vdd sg13_lv_pmos w=1u l=0.13u
xlk okn low vss vss sg13_lv_nmos w=1u l=0.13u

* FLAG BUFFER
* long first stage, because cmp moves slowly and a short one would draw crowbar current
xi1n okn cmp vss vss sg13_lv_nmos w=0.3u l=1u
xi1p okn cmp vdd vdd sg13_lv_pmos w=0.3u l=1u
xi2n ok okn vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p ok okn vdd vdd sg13_lv_pmos w=1u l=0.13u
xi3n bias_ok ok vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p bias_ok ok vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias

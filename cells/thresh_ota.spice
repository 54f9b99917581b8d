* thresh_ota folded cascode

.subckt thresh_ota vdda vss inp inn outp outn cmfb ib_n ib_p ib_pc

* tail and its diode on ib_n
xtail_diode ib_n ib_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, gm/ID 17 at tt
xtail tail ib_n vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 12 x diode, 120 uA, Vdsat near 0.1 V for the cold input room

* input pair, drains into the folding nodes
xinput_p fold_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=224 l=1.5 ad=64.96 as=64.96 pd=450.32 ps=450.32 $ W L 336 and more gm per uA: offset, and the current sources' mismatch over a larger gm
xinput_n fold_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=224 l=1.5 ad=64.96 as=64.96 pd=450.32 ps=450.32 $ W L 336 and more gm per uA: offset, and the current sources' mismatch over a larger gm

* folding sources and their cascoded diode on ib_p
* The replica cascode copies the folding node onto the replica drain, so the
* 9.8:1 mirror holds 98 uA with no channel-length error.
xfold_replica fold_replica ib_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20.4 l=2 ad=5.916 as=5.916 pd=41.96 ps=41.96 $ folding source / 9.8, 10 uA, same L
xfold_replica_cascode ib_p ib_pc fold_replica vdda sky130_fd_pr__pfet_01v8_lvt w=15.8 l=0.5 ad=4.582 as=4.582 pd=32.18 ps=32.18 $ cascode density at 38 uA, 10 uA
xfold_source_p fold_p ib_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58.0 as=58.0 pd=401.16 ps=401.16 $ 98 uA, W/L of the L 1 design (Vdsat 0.15 V), W L 400 for offset
xfold_source_n fold_n ib_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58.0 as=58.0 pd=401.16 ps=401.16 $ 98 uA, W/L of the L 1 design (Vdsat 0.15 V), W L 400 for offset

* PMOS cascodes and their gate diode on ib_pc
xcascode_diode_p ib_pc ib_pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ Vsg = cascode Vsg + 0.3 V at 10 uA, 0.36 V gate at ss_cold
xcascode_p outp ib_pc fold_p vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm/ID 12 at 38 uA, 25 to 51 uA
xcascode_n outn ib_pc fold_n vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm/ID 12 at 38 uA, 25 to 51 uA

* NMOS cascode gate, fed from a folding-source copy
xncascode_feed ncascode_gate ib_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.2 l=2 ad=2.958 as=2.958 pd=20.98 ps=20.98 $ folding source / 19.6, 5 uA, same L
xncascode_diode ncascode_gate ncascode_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Vgs = load cascode Vgs + 0.25 V at 5 uA

* cascoded NMOS loads on cmfb
xncascode_p outp ncascode_gate load_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 12 at L 0.5, 55 uA
xncascode_n outn ncascode_gate load_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 12 at L 0.5, 55 uA
xload_cmfb_p load_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5.4 x the CMFB output diode, 54 uA; W L 80 and low gm/ID, the largest offset term at L 0.5
xload_cmfb_n load_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5.4 x the CMFB output diode, 54 uA; W L 80 and low gm/ID, the largest offset term at L 0.5

.ends thresh_ota

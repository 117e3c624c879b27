*******************************************************************************
* clockgen.spice
* Two-phase clock generator with early phases and strobes
*******************************************************************************

.subckt clockgen phi1 phi2 p1 p1b p1e s1 p2 p2b p2e s2 vdda vssa

*******************************************************************************
* Phase 1
*******************************************************************************

* input buffer
xphase1_input_n         phase1_phi_b           phi1                vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ small gate on the 1 kOhm source
xphase1_input_p         phase1_phi_b           phi1                vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ p/n 2, mid-rail threshold
xphase1_buffer_n        phase1_phi_buf         phase1_phi_b        vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ minimum logic
xphase1_buffer_p        phase1_phi_buf         phase1_phi_b        vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ minimum logic

* rising-edge delay
xphase1_rise_slow_n     phase1_rise_slow       phase1_phi_buf      vssa                   vssa sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ long channel, 0.7 ns with the cap
xphase1_rise_slow_p     phase1_rise_slow       phase1_phi_buf      vdda                   vdda sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ long channel, edge unused
xphase1_rise_cap        phase1_rise_slow       vssa                cap_cmim w=4u l=4u                                                                                     $ 24 fF delay load
xphase1_rise_restore_n  phase1_phi_delayed     phase1_rise_slow    vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ restores the slow edge
xphase1_rise_restore_p  phase1_phi_delayed     phase1_rise_slow    vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ restores the slow edge

* enable gate
* The other phase's main complement (p2b) is the third input, so this
* phase can only start after the other main phase has fallen.
xphase1_enable_n1       phase1_enable_b        phase1_phi_buf      phase1_enable_stack1   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ stack of three, 2x minimum
xphase1_enable_n2       phase1_enable_stack1   phase1_phi_delayed  phase1_enable_stack2   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ stack of three, 2x minimum
xphase1_enable_n3       phase1_enable_stack2   p2b                 vssa                   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ stack of three, 2x minimum
xphase1_enable_p1       phase1_enable_b        phase1_phi_buf      vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ fast fall of the early phase
xphase1_enable_p2       phase1_enable_b        phase1_phi_delayed  vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ fast fall of the early phase
xphase1_enable_p3       phase1_enable_b        p2b                 vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ fast fall of the early phase
xphase1_early_logic_n   phase1_early_int       phase1_enable_b     vssa                   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives both early chains and delays
xphase1_early_logic_p   phase1_early_int       phase1_enable_b     vdda                   vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives both early chains and delays

* falling-edge delays
xphase1_fall1_slow_n    phase1_fall1_slow      phase1_early_int    vssa                   vssa sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ long channel, edge unused
xphase1_fall1_slow_p    phase1_fall1_slow      phase1_early_int    vdda                   vdda sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ long channel, sets the strobe delay
xphase1_fall1_cap       phase1_fall1_slow      vssa                cap_cmim w=3u l=3u                                                                                     $ 13.5 fF, strobe 1 ns after the early phase
xphase1_fall1_restore_n phase1_early_delay1    phase1_fall1_slow   vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ restores the slow edge
xphase1_fall1_restore_p phase1_early_delay1    phase1_fall1_slow   vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ restores the slow edge
xphase1_fall2_slow_n    phase1_fall2_slow      phase1_early_delay1 vssa                   vssa sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ long channel, edge unused
xphase1_fall2_slow_p    phase1_fall2_slow      phase1_early_delay1 vdda                   vdda sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ long channel, sets the main phase delay
xphase1_fall2_cap       phase1_fall2_slow      vssa                cap_cmim w=2.6u l=2.6u                                                                                 $ 10 fF, main phase 2 ns after the early phase
xphase1_fall2_restore_n phase1_early_delay2    phase1_fall2_slow   vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ restores the slow edge
xphase1_fall2_restore_p phase1_early_delay2    phase1_fall2_slow   vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ restores the slow edge

* main phase gate
xphase1_main_gate_n1    phase1_main_int_b      phase1_early_int    vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ minimum logic
xphase1_main_gate_n2    phase1_main_int_b      phase1_early_delay2 vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ minimum logic
xphase1_main_gate_p1    phase1_main_gate_stack phase1_early_int    vdda                   vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ series pair, 2x width
xphase1_main_gate_p2    phase1_main_int_b      phase1_early_delay2 phase1_main_gate_stack vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ series pair, 2x width
xphase1_main_logic_n    phase1_main_int        phase1_main_int_b   vssa                   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives both main chains
xphase1_main_logic_p    phase1_main_int        phase1_main_int_b   vdda                   vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives both main chains

* strobe driver
xphase1_strobe_drive_n  s1                     phase1_early_delay1 vssa                   vssa sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ 0.1 pF, 0.25 ns edges
xphase1_strobe_drive_p  s1                     phase1_early_delay1 vdda                   vdda sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ 0.1 pF, 0.25 ns edges

* main phase drivers
* The complement has one stage less with a larger fanout, which brings
* its crossing to within 50 ps of the true output.
xphase1_main_true1_n    phase1_main_true1      phase1_main_int     vssa                   vssa sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u   $ fanout 3.5
xphase1_main_true1_p    phase1_main_true1      phase1_main_int     vdda                   vdda sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u   $ fanout 3.5
xphase1_main_true2_n    phase1_main_true2      phase1_main_true1   vssa                   vssa sg13_lv_nmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u  pd=3.48u   $ fanout 3.5
xphase1_main_true2_p    phase1_main_true2      phase1_main_true1   vdda                   vdda sg13_lv_pmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u  pd=7.08u   $ fanout 3.5
xphase1_main_true3_n    phase1_main_true3      phase1_main_true2   vssa                   vssa sg13_lv_nmos w=4.5u  l=0.13u ng=2 as=1.53p  ad=1.53p  ps=10.36u pd=10.36u  $ fanout 3.5
xphase1_main_true3_p    phase1_main_true3      phase1_main_true2   vdda                   vdda sg13_lv_pmos w=10u   l=0.13u ng=3 as=3.4p   ad=3.4p   ps=22.04u pd=22.04u  $ fanout 3.5
xphase1_main_true4_n    p1                     phase1_main_true3   vssa                   vssa sg13_lv_nmos w=10u   l=0.13u ng=3 as=3.4p   ad=3.4p   ps=22.04u pd=22.04u  $ 1.2 pF, 0.35 ns edges
xphase1_main_true4_p    p1                     phase1_main_true3   vdda                   vdda sg13_lv_pmos w=24u   l=0.13u ng=6 as=8.16p  ad=8.16p  ps=52.08u pd=52.08u  $ p/n 2.4, equal edges
xphase1_main_comp1_n    phase1_main_comp1      phase1_main_int     vssa                   vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ fanout 5
xphase1_main_comp1_p    phase1_main_comp1      phase1_main_int     vdda                   vdda sg13_lv_pmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u  pd=3.48u   $ fanout 5
xphase1_main_comp2_n    phase1_main_comp2      phase1_main_comp1   vssa                   vssa sg13_lv_nmos w=2.8u  l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u  pd=6.28u   $ fanout 5
xphase1_main_comp2_p    phase1_main_comp2      phase1_main_comp1   vdda                   vdda sg13_lv_pmos w=6.5u  l=0.13u ng=2 as=2.21p  ad=2.21p  ps=14.36u pd=14.36u  $ fanout 5
xphase1_main_comp3_n    p1b                    phase1_main_comp2   vssa                   vssa sg13_lv_nmos w=10u   l=0.13u ng=3 as=3.4p   ad=3.4p   ps=22.04u pd=22.04u  $ 1.2 pF, 0.35 ns edges
xphase1_main_comp3_p    p1b                    phase1_main_comp2   vdda                   vdda sg13_lv_pmos w=24u   l=0.13u ng=6 as=8.16p  ad=8.16p  ps=52.08u pd=52.08u  $ p/n 2.4, equal edges

* early phase drivers
xphase1_early_true1_n   phase1_early_true1     phase1_early_int    vssa                   vssa sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u  pd=1.38u   $ fanout 2.5
xphase1_early_true1_p   phase1_early_true1     phase1_early_int    vdda                   vdda sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u   $ fanout 2.5
xphase1_early_true2_n   phase1_early_true2     phase1_early_true1  vssa                   vssa sg13_lv_nmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u   $ fanout 2.5
xphase1_early_true2_p   phase1_early_true2     phase1_early_true1  vdda                   vdda sg13_lv_pmos w=2.1u  l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u  pd=4.88u   $ fanout 2.5
xphase1_early_true3_n   phase1_early_true3     phase1_early_true2  vssa                   vssa sg13_lv_nmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u   $ fanout 2.5
xphase1_early_true3_p   phase1_early_true3     phase1_early_true2  vdda                   vdda sg13_lv_pmos w=5u    l=0.13u ng=2 as=1.7p   ad=1.7p   ps=11.36u pd=11.36u  $ fanout 2.5
xphase1_early_true4_n   p1e                    phase1_early_true3  vssa                   vssa sg13_lv_nmos w=5u    l=0.13u ng=2 as=1.7p   ad=1.7p   ps=11.36u pd=11.36u  $ 0.5 pF, 0.3 ns edges
xphase1_early_true4_p   p1e                    phase1_early_true3  vdda                   vdda sg13_lv_pmos w=12u   l=0.13u ng=3 as=4.08p  ad=4.08p  ps=26.04u pd=26.04u  $ p/n 2.4, equal edges

*******************************************************************************
* Phase 2
*******************************************************************************

* input buffer
xphase2_input_n         phase2_phi_b           phi2                vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ small gate on the 1 kOhm source
xphase2_input_p         phase2_phi_b           phi2                vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ p/n 2, mid-rail threshold
xphase2_buffer_n        phase2_phi_buf         phase2_phi_b        vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ minimum logic
xphase2_buffer_p        phase2_phi_buf         phase2_phi_b        vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ minimum logic

* rising-edge delay
xphase2_rise_slow_n     phase2_rise_slow       phase2_phi_buf      vssa                   vssa sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ long channel, 0.7 ns with the cap
xphase2_rise_slow_p     phase2_rise_slow       phase2_phi_buf      vdda                   vdda sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ long channel, edge unused
xphase2_rise_cap        phase2_rise_slow       vssa                cap_cmim w=4u l=4u                                                                                     $ 24 fF delay load
xphase2_rise_restore_n  phase2_phi_delayed     phase2_rise_slow    vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ restores the slow edge
xphase2_rise_restore_p  phase2_phi_delayed     phase2_rise_slow    vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ restores the slow edge

* enable gate
* The other phase's main complement (p1b) is the third input, so this
* phase can only start after the other main phase has fallen.
xphase2_enable_n1       phase2_enable_b        phase2_phi_buf      phase2_enable_stack1   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ stack of three, 2x minimum
xphase2_enable_n2       phase2_enable_stack1   phase2_phi_delayed  phase2_enable_stack2   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ stack of three, 2x minimum
xphase2_enable_n3       phase2_enable_stack2   p1b                 vssa                   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ stack of three, 2x minimum
xphase2_enable_p1       phase2_enable_b        phase2_phi_buf      vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ fast fall of the early phase
xphase2_enable_p2       phase2_enable_b        phase2_phi_delayed  vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ fast fall of the early phase
xphase2_enable_p3       phase2_enable_b        p1b                 vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ fast fall of the early phase
xphase2_early_logic_n   phase2_early_int       phase2_enable_b     vssa                   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives both early chains and delays
xphase2_early_logic_p   phase2_early_int       phase2_enable_b     vdda                   vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives both early chains and delays

* falling-edge delays
xphase2_fall1_slow_n    phase2_fall1_slow      phase2_early_int    vssa                   vssa sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ long channel, edge unused
xphase2_fall1_slow_p    phase2_fall1_slow      phase2_early_int    vdda                   vdda sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ long channel, sets the strobe delay
xphase2_fall1_cap       phase2_fall1_slow      vssa                cap_cmim w=3u l=3u                                                                                     $ 13.5 fF, strobe 1 ns after the early phase
xphase2_fall1_restore_n phase2_early_delay1    phase2_fall1_slow   vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ restores the slow edge
xphase2_fall1_restore_p phase2_early_delay1    phase2_fall1_slow   vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ restores the slow edge
xphase2_fall2_slow_n    phase2_fall2_slow      phase2_early_delay1 vssa                   vssa sg13_lv_nmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ long channel, edge unused
xphase2_fall2_slow_p    phase2_fall2_slow      phase2_early_delay1 vdda                   vdda sg13_lv_pmos w=0.6u  l=1u    ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ long channel, sets the main phase delay
xphase2_fall2_cap       phase2_fall2_slow      vssa                cap_cmim w=2.6u l=2.6u                                                                                 $ 10 fF, main phase 2 ns after the early phase
xphase2_fall2_restore_n phase2_early_delay2    phase2_fall2_slow   vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ restores the slow edge
xphase2_fall2_restore_p phase2_early_delay2    phase2_fall2_slow   vdda                   vdda sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ restores the slow edge

* main phase gate
xphase2_main_gate_n1    phase2_main_int_b      phase2_early_int    vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ minimum logic
xphase2_main_gate_n2    phase2_main_int_b      phase2_early_delay2 vssa                   vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ minimum logic
xphase2_main_gate_p1    phase2_main_gate_stack phase2_early_int    vdda                   vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ series pair, 2x width
xphase2_main_gate_p2    phase2_main_int_b      phase2_early_delay2 phase2_main_gate_stack vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ series pair, 2x width
xphase2_main_logic_n    phase2_main_int        phase2_main_int_b   vssa                   vssa sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ drives both main chains
xphase2_main_logic_p    phase2_main_int        phase2_main_int_b   vdda                   vdda sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives both main chains

* strobe driver
xphase2_strobe_drive_n  s2                     phase2_early_delay1 vssa                   vssa sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ 0.1 pF, 0.25 ns edges
xphase2_strobe_drive_p  s2                     phase2_early_delay1 vdda                   vdda sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ 0.1 pF, 0.25 ns edges

* main phase drivers
* The complement has one stage less with a larger fanout, which brings
* its crossing to within 50 ps of the true output.
xphase2_main_true1_n    phase2_main_true1      phase2_main_int     vssa                   vssa sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u   $ fanout 3.5
xphase2_main_true1_p    phase2_main_true1      phase2_main_int     vdda                   vdda sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u   $ fanout 3.5
xphase2_main_true2_n    phase2_main_true2      phase2_main_true1   vssa                   vssa sg13_lv_nmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u  pd=3.48u   $ fanout 3.5
xphase2_main_true2_p    phase2_main_true2      phase2_main_true1   vdda                   vdda sg13_lv_pmos w=3.2u  l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u  pd=7.08u   $ fanout 3.5
xphase2_main_true3_n    phase2_main_true3      phase2_main_true2   vssa                   vssa sg13_lv_nmos w=4.5u  l=0.13u ng=2 as=1.53p  ad=1.53p  ps=10.36u pd=10.36u  $ fanout 3.5
xphase2_main_true3_p    phase2_main_true3      phase2_main_true2   vdda                   vdda sg13_lv_pmos w=10u   l=0.13u ng=3 as=3.4p   ad=3.4p   ps=22.04u pd=22.04u  $ fanout 3.5
xphase2_main_true4_n    p2                     phase2_main_true3   vssa                   vssa sg13_lv_nmos w=10u   l=0.13u ng=3 as=3.4p   ad=3.4p   ps=22.04u pd=22.04u  $ 1.2 pF, 0.35 ns edges
xphase2_main_true4_p    p2                     phase2_main_true3   vdda                   vdda sg13_lv_pmos w=24u   l=0.13u ng=6 as=8.16p  ad=8.16p  ps=52.08u pd=52.08u  $ p/n 2.4, equal edges
xphase2_main_comp1_n    phase2_main_comp1      phase2_main_int     vssa                   vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ fanout 5
xphase2_main_comp1_p    phase2_main_comp1      phase2_main_int     vdda                   vdda sg13_lv_pmos w=1.4u  l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u  pd=3.48u   $ fanout 5
xphase2_main_comp2_n    phase2_main_comp2      phase2_main_comp1   vssa                   vssa sg13_lv_nmos w=2.8u  l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u  pd=6.28u   $ fanout 5
xphase2_main_comp2_p    phase2_main_comp2      phase2_main_comp1   vdda                   vdda sg13_lv_pmos w=6.5u  l=0.13u ng=2 as=2.21p  ad=2.21p  ps=14.36u pd=14.36u  $ fanout 5
xphase2_main_comp3_n    p2b                    phase2_main_comp2   vssa                   vssa sg13_lv_nmos w=10u   l=0.13u ng=3 as=3.4p   ad=3.4p   ps=22.04u pd=22.04u  $ 1.2 pF, 0.35 ns edges
xphase2_main_comp3_p    p2b                    phase2_main_comp2   vdda                   vdda sg13_lv_pmos w=24u   l=0.13u ng=6 as=8.16p  ad=8.16p  ps=52.08u pd=52.08u  $ p/n 2.4, equal edges

* early phase drivers
xphase2_early_true1_n   phase2_early_true1     phase2_early_int    vssa                   vssa sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u  pd=1.38u   $ fanout 2.5
xphase2_early_true1_p   phase2_early_true1     phase2_early_int    vdda                   vdda sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u   $ fanout 2.5
xphase2_early_true2_n   phase2_early_true2     phase2_early_true1  vssa                   vssa sg13_lv_nmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u   $ fanout 2.5
xphase2_early_true2_p   phase2_early_true2     phase2_early_true1  vdda                   vdda sg13_lv_pmos w=2.1u  l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u  pd=4.88u   $ fanout 2.5
xphase2_early_true3_n   phase2_early_true3     phase2_early_true2  vssa                   vssa sg13_lv_nmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u   $ fanout 2.5
xphase2_early_true3_p   phase2_early_true3     phase2_early_true2  vdda                   vdda sg13_lv_pmos w=5u    l=0.13u ng=2 as=1.7p   ad=1.7p   ps=11.36u pd=11.36u  $ fanout 2.5
xphase2_early_true4_n   p2e                    phase2_early_true3  vssa                   vssa sg13_lv_nmos w=5u    l=0.13u ng=2 as=1.7p   ad=1.7p   ps=11.36u pd=11.36u  $ 0.5 pF, 0.3 ns edges
xphase2_early_true4_p   p2e                    phase2_early_true3  vdda                   vdda sg13_lv_pmos w=12u   l=0.13u ng=3 as=4.08p  ad=4.08p  ps=26.04u pd=26.04u  $ p/n 2.4, equal edges

.ends clockgen

* ============================================================================
* wf_solver.sp    transient tolerances of the WF decks
* ============================================================================
* The charge on the floating nodes (s, the held gates, the top plates) needs
* reltol 5e-4: looser settings move the WF figure by points with the
* injection time (design notes 4.9).
.options reltol=5e-4 xtrtol=7

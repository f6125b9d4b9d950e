* ------------------------------------------------------------------
* settle_monitor.spice  stop a run once cell power has settled
* ------------------------------------------------------------------

* The run stops once the cell power, filtered over about a cycle, has
* held settle_level of the cell maximum for stop_cycles cycles of P1,
* twice the hold that measure.py needs. The level is a point above its
* 90 % so that power hovering at the limit does not end the run. A part
* that settles late runs on to tstop. The including bench sets
* stop_cycles and has cellnode, vicell, lightnode, storsrc and Xtop.
.param settle_level = 0.91
Xpmax  pmaxnode 0 lightnode acell_pmax
Bratio rationode 0 v = v(cellnode)*i(vicell)/max(v(pmaxnode), 1n)
Rratio rationode ratiofilt 1k
Cratio ratiofilt 0 1n

* P1 high loads count+1 into nextnode, P1 low copies it to countnode,
* and power below the level clears both
Bnext  0 nextnode  i = 0.1*(v(ratiofilt) > {settle_level} ? (v(xtop.p1) > 0.5*v(storsrc) ? v(countnode)+1-v(nextnode) : 0) : -v(nextnode))
Bcount 0 countnode i = 0.1*(v(ratiofilt) > {settle_level} ? (v(xtop.p1) > 0.5*v(storsrc) ? 0 : v(nextnode)-v(countnode)) : -v(countnode))
Cnext  nextnode  0 1n
Ccount countnode 0 1n
Rnext  nextnode  0 1G
Rcount countnode 0 1G

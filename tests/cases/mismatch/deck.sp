small deck for the flattened-name tests
* ============================================================================
* deck.sp  Offset parents and one load that keeps its devices
* ============================================================================

Xring  vdd 0 a b pair
Xspine vdd 0 b c
+      chain
Xpi07  vdd 0 c d inv
Xdiv   vdd 0 d e inv
Nlone  e d 0 0 nmos_lvt nfin=1 l=21n

.end

* varactor branch alone, seen from port 2 with x shorted to ground
xvaractor p2 0 vvar 0 centre1 centre2 centre3 varactor
xwell1 centre1 0 cparasitic c=36f
xwell2 centre2 0 cparasitic c=24f
xwell3 centre3 0 cparasitic c=59f

* unit AC current into port 2, held at its DC level through 100 kohm
vport2 p2dc 0 1.9
rport2 p2dc p2 100k
iinjectp2 0 p2 dc 0 ac 1

* V_VAR through 1 kohm
vvarsource vvar_src 0 {vvar}
rvvar vvar_src vvar 1k

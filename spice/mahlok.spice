* Mahlok front end
.subckt mahlok inp inn outp outn ibias en rng amb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
Xbias ibias en enb nb pb vcmref vb2 vdd vss mahlok_bias
Xdac trim0 trim1 trim2 trim3 trim4 trim5 inp inn pb vdd vss mahlok_trimdac
Xcore inp inn inp inn outp outn cm cm vb2 pb nb vcmref enb rng vdd vss mahlok_core
Xamb outp outn inp inn amb en rng pb vdd vss mahlok_ambient

* WIRE LOADS BETWEEN THE CELLS
XCpb pb vss cparasitic c=30f
XCnb nb vss cparasitic c=20f
XCvr vcmref vss cparasitic c=20f
XCvb vb2 vss cparasitic c=15f
XCen enb vss cparasitic c=20f
XCip inp vss cparasitic c=5f    ; DAC outputs to the summing nodes, kept short
XCin inn vss cparasitic c=5f

* AMBIENT SERVO WIRING
XCap outp vss cparasitic c=5f   ; integrator gates
XCan outn vss cparasitic c=5f
XCsp inp vss cparasitic c=3f    ; servo switches to the summing nodes, kept short
XCsn inn vss cparasitic c=3f
XCpa pb vss cparasitic c=10f
XCam amb vss cparasitic c=10f
XCea en vss cparasitic c=10f
.ends mahlok

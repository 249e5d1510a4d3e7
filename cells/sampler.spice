.subckt sampler vdd vss inp inn outp outn clk ibias rate trim5 trim4 trim3 trim2 trim1 trim0 swap cmp_en cmp
Xbias vdd vss ibias ibp ibn vtop vcm vtrh bias
Xclock vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b strobe nocg
Xcore vdd vss inp inn outp outn outp outn vgp vgn vtop vcm rate loadgate pgatep pgaten phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
Xtrim vdd vss vgp vgn phi2 trim5 trim0 trim1 trim2 trim3 trim4 vtrh trimdac
Xcomparator vdd vss outp outn swap strobe cmp_en cmp comparator

* WIRE LOADS
XCwphi1 phi1 vss cparasitic c=10f
XCwphi1b phi1b vss cparasitic c=10f
XCwphi2 phi2 vss cparasitic c=10f
XCwphi2b phi2b vss cparasitic c=10f
XCwphi1e phi1e vss cparasitic c=5f
XCwphi1eb phi1eb vss cparasitic c=5f
XCwstrobe strobe vss cparasitic c=5f
XCwvtrh vtrh vss cparasitic c=10f
.ends

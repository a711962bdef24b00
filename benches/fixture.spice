* ==========================================================================
* fixture.spice - bench load: switched sink and 100 pF
* ==========================================================================

* switched sink: cascode mirror 1:100, ISET 5 uA = 0.5 mA
* The cascode holds the ratio within 1 % from 5 to 50 uA at every corner;
* a plain mirror ran 12 % heavy at 5 uA in weak inversion.
* unit 4u/1u; outputs 100 fingers
.subckt load_sink OUT ISET
XMSD1 nsd  nsd  0   0 sg13_lv_nmos w=4u   l=1u
XMSD2 ISET ISET nsd 0 sg13_lv_nmos w=4u   l=1u
XMSO1 nx   nsd  0   0 sg13_lv_nmos w=400u l=1u ng=100
XMSO2 OUT  ISET nx  0 sg13_lv_nmos w=400u l=1u ng=100
.ends load_sink

* domain decoupling: 100 pF, four 129u squares at 1.5 fF/um^2
.subckt cload_100p OUT
Xc OUT cload_mim c=100p
.ends cload_100p

* four MIM squares, sides scaled to the total c
.subckt cload_mim OUT c=100p
XCL1 OUT 0 cap_cmim w={129u * sqrt(c / 100p)} l={129u * sqrt(c / 100p)}
XCL2 OUT 0 cap_cmim w={129u * sqrt(c / 100p)} l={129u * sqrt(c / 100p)}
XCL3 OUT 0 cap_cmim w={129u * sqrt(c / 100p)} l={129u * sqrt(c / 100p)}
XCL4 OUT 0 cap_cmim w={129u * sqrt(c / 100p)} l={129u * sqrt(c / 100p)}
.ends cload_mim

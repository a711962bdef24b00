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

* enables and bypass held high: a driver's level from VIN through 1 kOhm;
* BIAS_OK loaded as a synchroniser's input
.subckt enables_on VIN EN_BIAS EN_REG BYPASS BIAS_OK
Renb VIN EN_BIAS 1k
Renr VIN EN_REG 1k
Rby  VIN BYPASS 1k
Cok BIAS_OK 0 5f
.ends enables_on

* enables in sequence, EN_BIAS at tb, EN_REG at tr, BYPASS at ty: 2 ns
* edges to vdd through 1 kOhm
.subckt enables_seq EN_BIAS EN_REG BYPASS BIAS_OK tb=1u tr=3u ty=19u
Vb nb 0 PWL(0 0 {tb} 0 {tb + 2n} {vdd})
Rb nb EN_BIAS 1k
Vr nr 0 PWL(0 0 {tr} 0 {tr + 2n} {vdd})
Rr nr EN_REG 1k
Vy ny 0 PWL(0 0 {ty} 0 {ty + 2n} {vdd})
Ry ny BYPASS 1k
Cok BIAS_OK 0 5f
.ends enables_seq

* SoC control at VIN's level: a 0-to-1 pattern scaled by VIN, through
* 1 kOhm; the pattern's sources give the edges
.subckt soc_drive VIN OUT PAT
Bd nd 0 V = v(PAT) * v(VIN)
Rd nd OUT 1k
.ends soc_drive

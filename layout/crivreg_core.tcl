# ==========================================================================
# crivreg_core.tcl - core layout from the kit's device generators
# ==========================================================================
# usage: magic -dnull -noconsole -rcfile SG13G2_MAGICRC layout/crivreg_core.tcl

set out build/layout
file mkdir $out
cd $out
# start from nothing: an old crivreg_core.mag would be read back
foreach f [glob -nocomplain *.mag] { file delete $f }
drc off
load crivreg_core
units microns

# ---- unit devices: kind w l drain gate source (matched units are equal) ----
# kind n: sg13_lv_nmos, bulk VSS; p: sg13_lv_pmos, bulk the segment's well
array set U {
  XN1   {n 10 4 ng ng VSS}
  XN2   {n 10 4 PB ng rs}
  XN3   {n 3 6 NB NB VSS}
  XN5   {n 3 6 PCB NB VSS}
  XN4a  {n 0.5 0.5 SNS SNS xn}
  XN4b  {n 0.15 20 xn SNS VSS}
  XS2   {n 0.5 2 st NB VSS}
  XS3   {n 0.3 0.5 PB st ng}
  XE2   {n 0.3 0.2 ENB EN_BIAS VSS}
  XE8   {n 0.3 0.2 ENA ENB VSS}
  XE4   {n 0.3 0.5 NB ENB ENA}
  XE6   {n 0.3 0.5 st ENB VSS}
  XE9   {n 0.3 0.5 SNS ENB VSS}
  XE11  {n 0.3 0.5 ng ENB ENA}
  XK2   {n 0.3 2 okb SNS VSS}
  XK4   {n 0.3 0.13 BIAS_OK okb VSS}
  XP1   {p 2 2 ng PB VIN}
  XP2   {p 2 2 PB PB VIN}
  XP3   {p 2 2 NB PB VIN}
  XP4   {p 2 2 SNS PB VIN}
  XP5a  {p 4 1 PCB PCB yp}
  XP5b  {p 0.4 2 yp PCB VIN}
  XS1   {p 0.15 20 st SNS ys}
  XE1   {p 0.3 0.2 ENB EN_BIAS VIN}
  XE7   {p 0.3 0.2 ENA ENB VIN}
  XE3   {p 0.3 0.5 PB ENA ENB}
  XE5   {p 0.3 0.2 ys ENB yq}
  XE10  {p 0.3 0.5 yq BIAS_OK VIN}
  XK1   {p 0.3 2 okb SNS VIN}
  XK3   {p 0.6 0.13 BIAS_OK okb VIN}
  XMT   {p 2 2 TAIL PB VIN}
  XMI1  {p 10 1 FL VFB TAIL}
  XMI2  {p 10 1 FR VREF_SS TAIL}
  XMN1  {n 3 6 FL NB VSS}
  XMN2  {n 3 6 FR NB VSS}
  XMC1  {n 6 1 ML GL FL}
  XMC2  {n 6 1 V1 GR FR}
  XMB1  {n 4 2 GL FL SBL}
  XMB2  {n 4 2 GR FR SBR}
  XMBL1 {p 2 2 GL PB VIN}
  XMBL2 {p 2 2 GR PB VIN}
  XMP1  {p 4 4 ML ML VIN}
  XMP2  {p 4 4 PR ML VIN}
  XMPC2 {p 8 1 V1 PCB PR}
  XMV1  {n 0.3 0.5 V1 ENB ENA}
  XM2   {n 1 3.3 D2 V1 VSS}
  XMF   {n 1 3.3 VOUT V1 VSS}
  XMP3  {p 10 0.5 D2 D2 VIN}
  XMP4  {p 10 0.5 VG D2 VIN}
  XMN4  {n 3 6 VG NB VSS}
  XMSW  {n 0.3 0.13 RSE SSR VREF_SS}
  XMBY  {n 4 0.13 VREF BYPASS VREF_SS}
  XMSS  {n 0.3 0.5 VREF_SS DIS SSR}
  XD1   {p 0.3 0.2 DLY EN_REG VIN}
  XD2   {n 0.3 0.2 DLY EN_REG nd}
  XD3   {n 3 6 nd NB VSS}
  XCD   {n 4 4 VSS DLY VSS}
  XD4   {p 0.3 0.2 SSEN DLY VIN}
  XD5   {n 0.3 0.2 SSEN DLY VSS}
  XD6   {p 1 0.13 DIS SSEN VIN}
  XD7   {n 0.5 0.13 DIS SSEN VSS}
  XD8   {p 0.3 0.2 SSR DIS VIN}
  XD9   {n 0.3 0.2 SSR DIS VSS}
}
# release block; its nd is qd here, since every net name is one net
array set U {
  XI1   {p 0.3 0.2 ERB EN_REG VIN}
  XI2   {n 0.3 0.2 ERB EN_REG VSS}
  XQS   {p 1 0.13 nq EN_REG VIN}
  XQP3  {p 10 0.5 qd qd nq}
  XQP4  {p 10 0.5 V1P qd nq}
  XQN4  {n 3 6 qd NB VSS}
  XQ2   {n 1 3.3 V1P V1P VSS}
  XQV   {n 2 0.13 V1 ERB V1P}
  XMR1  {p 5 0.18 VA VA VIN}
  XMR2  {p 1 0.5 VB VB VA}
  XMR3A {n 3 6 VB NB nr1}
  XMR3B {n 3 6 nr1 NB nr2}
  XMR3C {n 3 6 nr2 NB nr3}
  XMR3D {n 3 6 nr3 NB VSS}
  XMX   {p 1 0.5 nx VB VG}
  XMX2  {n 1 0.13 nx EN_REG VSS}
}
# end dummies: NMOS wholly on VSS, PMOS wholly on VIN (LVS drops them)
array set U {
  DN    {n 10 4 VSS VSS VSS}
  DS    {n 3 6 VSS VSS VSS}
  DC    {n 6 1 VSS VSS VSS}
  DB    {n 4 2 VSS VSS VSS}
  DL    {p 2 2 VIN VIN VIN}
  DM    {p 4 4 VIN VIN VIN}
}
# input pair's end dummies XMDA-D, gate on VIN
# A gate on TAIL stops ngspice's operating point at VIN = 0, cold: TAIL then
# rests on leakage alone, and the rounding in each PSP gate resistor's stamp
# (the kit's RINT) moves the gate's net by more than Newton's tolerance.
array set U {
  DI    {p 10 1 TAIL VIN TAIL}
}
# rppd snakes of 0.5u legs: legs, drawn leg, ends. Magic extracts a snake's
# leg shorter than drawn (2 to 3 %), so the legs are drawn long enough that
# the extracted l is the schematic's.
array set U {
  XR    {r 8 13.395 rs VSS}
  XRD1  {r 13 13.445 SBL VSS}
  XRD2  {r 13 13.445 SBR VSS}
  XRSS  {r 61 26.68 RSE VREF}
}
# MIMs: side, top plate (high-impedance node), bottom plate
array set U {
  XCM1  {c 57.8 V1 VOUT}
  XCM2  {c 20 VG VOUT}
  XCSS  {c 40 VREF_SS VSS}
}

# ---- floorplan, bottom row first ----
# row: orientation (- or v, upside down), segments {kind tie-net units [tie side] [top]};
# top: the segment's units and ring at the row's top, not its middle;
# NAME/h mirrored, ~D a gap of D um, {~ D} a gap before a segment,
# +NAME over the unit before it, left edges aligned (a MIM over a snake)
# stubs: drain and source away from the gate, ring tie on their side;
# terminals on the tie net: straps to the ring
set rows {
  {- {n VSS {DN XN2 XN2 XN1 XN2 XN2 DN}} {r VSS {XR/v}} {n VSS {XE2 XE8 XE4 XE11 XK2 XK4}}}
  {- {p VIN {DL XP1 XP2 XP3 XP4 DL}} {p VIN {XE1 XE7 XE3 XK3 XK1 XP5b XP5a}} {n VSS {XN3 XN5}}}
  {- {n VSS {XN4a XN4b XS3/v XE6 XS2/h XE9}} {p VIN {XS1 XE5 XE10}}}
  {- {n VSS {XMSW XMBY XMSS} top} {r VSS {XRSS/v +XCSS/v}}}
  {- {n VSS {DS XMN2 XMN1 XMN1 XMN2 XMN2 XMN1 XMN1 XMN2 DS}}}
  {v {p TAIL {~1.65 DI XMI2 XMI1 DI}} {p VIN {DL XMT XMT XMT XMT DL}} {n VSS {XCD}}}
  {- {p TAIL {DI XMI1 XMI2 DI}} {p VIN {DL XMT XMT XMT XMT DL}} {p VIN {XD1/v XD4 XD6/v XD8}} {n VSS {XD2/v XD5 XD7/v XD9 XD3/v}}}
  {- {n VSS {DS XMN1 XMN2 XMN2 XMN1 XMN1 XMN2 XMN2 XMN1 DS}}}
  {- {~ 22.26} {n VSS {DB XMB1 XMB2 XMB2/h XMB1/h DB} down} {p VIN {DL XMBL1 XMBL2 DL} down}}
  {- {~ 19.9} {n VSS {DC XMC1 XMC2 XMC2 XMC1 XMC1/h XMC2/h XMC2/h XMC1/h DC}} {n VSS {XQN4 XQN4 XQN4}}}
  {- {p VIN {XMPC2 XMPC2 DM XMP1 XMP2 XMP2 XMP1 XMP2 XMP1 XMP1 XMP2 DM}}}
  {- {p VIN {XI1 XQS XQP3 XQP4 XMR1 XMR2 XMX}} {n VSS {XI2 XQV/v XQ2 XMR3A XMR3B XMR3C XMR3D XMX2}}}
  {- {p VIN {XMP3 XMP4}} {n VSS {XMV1 XM2 XMF XMN4 XMN4 XMN4}} {r VSS {XRD1/h XRD2}}}
  {- {c - {XCM1 XCM2}}}
}
# ports; VIN and VSS trunks at the left edge, other trunks over a stub
set ports {VIN VSS VREF VFB VOUT VG EN_BIAS EN_REG BYPASS BIAS_OK DIS}
set edge {VIN VSS}
# matched nets: adjacent equal tracks between VSS shields, adjacent trunks,
# trunks placed block by block in this order
set blocks {{FL FR} {VFB VREF_SS} {SBL GL GR SBR}}
# nets that run beside each other into every channel either reaches
set follow {{VFB VREF_SS}}
# runs: a port's track carried further right (um), shields beside it, pin
# at its end. VFB's run stands for what VREF_SS's MIM plate and switches
# add to its wiring in Magic's extraction (about 15 fF), so the pair's gates
# stay alike.
set runs {VFB 62.5}
# track order from a channel's edge; unlisted nets inside
set order {st ys yq VIN VSS TAIL PB NB PCB V1 FL FR SBL GL GR SBR}

# ---- pitches (um) ----
set gap 1.0      ;# between device boxes
set ringm 0.8    ;# device box to tie ring centre line
set segm 3.0     ;# between segments
set tp 0.55      ;# track pitch
set trp 0.6      ;# edge trunk pitch
set chm 1.2      ;# channel margin

proc r5 {v} { return [expr {round($v * 200) / 200.0}] }
proc bx {x1 y1 x2 y2} {
  box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# the kit's via procedures read the box in internal units
proc via {n} { units internal; sg13g2::via${n}_draw; units microns }
proc at {x y {h 0.1}} { bx [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# The snake generator leaves one end 0.13 um short of the body (an open
# resistor): extend both ends' poly to 0.28 um from the contact centre.
proc closeheads {h1 h2} {
  lassign $h1 x1 y1
  lassign $h2 x2 y2
  set ym [expr {($y1 + $y2) / 2.0}]
  foreach {x y} [list $x1 $y1 $x2 $y2] {
    if {$y < $ym || $y1 == $y2} {
      rect poly [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.28}]
    } else {
      rect poly [expr {$x - 0.25}] [expr {$y - 0.28}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
  }
}

# MIM terminals, drawn in the cap's cell. Magic flags any TopMetal1 that
# crosses the MIM's edge (MIM.e), so the top plate leaves by TopVia2 and a
# TopMetal2 bridge to a TopMetal1 island, TopVia1 and a Metal5 island; the
# bottom plate by a Metal5 tab. Both end 7.1 um under the plate. A plate
# over 30 um gets a 2 um slot in TopMetal1 (Slt.c); the MIM stays whole.
proc captabs {s} {
  set hs [expr {$s / 2.0}]
  set yi [expr {-$hs - 4.0}]
  set xt [expr {-$s / 4.0}]
  bx [expr {$xt - 0.95}] [expr {-$hs + 1.05}] [expr {$xt + 0.95}] [expr {-$hs + 2.95}]
  via 6
  rect m7 [expr {$xt - 1.0}] [expr {$yi - 1.0}] [expr {$xt + 1.0}] [expr {-$hs + 3.0}]
  rect m6 [expr {$xt - 1.5}] [expr {$yi - 2.7}] [expr {$xt + 1.5}] [expr {$yi + 1.5}]
  bx [expr {$xt - 0.95}] [expr {$yi - 0.95}] [expr {$xt + 0.95}] [expr {$yi + 0.95}]
  via 6
  rect m5 [expr {$xt - 0.8}] [expr {$yi - 3.5}] [expr {$xt + 0.8}] [expr {$yi - 1.3}]
  bx [expr {$xt - 0.31}] [expr {$yi - 2.2}] [expr {$xt + 0.31}] [expr {$yi - 1.58}]
  via 5
  set xb [expr {$s / 4.0}]
  rect m5 [expr {$xb - 0.5}] [expr {$yi - 3.5}] [expr {$xb + 0.5}] [expr {-$hs - 0.3}]
  if {$s > 30} {
    bx -1.0 -$hs 1.0 $hs
    erase mimcapcontact
    erase m6
    paint mimcap
  }
}

# narrow: under 0.45 um wide, or under 0.6 um at 0.13 um long, where the
# gate's via comes within 0.21 um of the contacts' (M2.b)
proc narrow {u} {
  global U
  lassign $U($u) kind w l
  return [expr {$kind in {n p} && ($w < 0.45 || ($w < 0.6 && $l < 0.2))}]
}

# ---- generate a unit's cell once; note its box and terminals ----
# terminals: {label x y net up|down}
proc unitcell {u} {
  global U C
  if {[info exists C($u,cell)]} return
  lassign $U($u) kind a b c d e
  switch $kind {
    n - p {
        set gen [list sg13_lv_[string map {n nmos p pmos} $kind] w $a l $b nf 1 \
                   topc 0 botc 1 viagate 100]
        # narrow: a half-length gate contact (a full one comes too near a
        # narrow device's ends), its via drawn further out
        if {[narrow $u]} { lappend gen polycov 50 viagate 0 }
        set terms [list D $c up S $e up G $d down] }
    r { set gen [list rppd w 0.5 l $b nx $a snake 1 bar 0 guard 1]
        set terms [list R1 $c - R2 $d - B VSS down] }
    c { set gen [list cap_cmim w $a l $a]
        set terms {} }
  }
  # one cell for each set of sizes
  if {![info exists C($gen)]} {
    set C($gen) [magic::gencell_makecell sg13g2::[lindex $gen 0] {*}[lrange $gen 1 end]]
    foreach {lab net dir} $terms {
      pushstack $C($gen)
      units microns
      findlabel $lab
      set C($gen,$lab) [lrange [box values] 0 1]
      popstack
    }
    pushstack $C($gen)
    units microns
    if {$kind eq "r"} { closeheads $C($gen,R1) $C($gen,R2) }
    if {$kind eq "c"} { captabs $a }
    popstack
  }
  set C($u,cell) $C($gen)
  # box of the cell, from a probe instance
  load scratch
  units microns
  box values 0 0 0 0
  getcell $C($gen) child 0 0 parent 0 0
  units microns
  set C($u,box) [box values]
  lassign $C($u,box) x1 y1 x2 y2
  delete
  set C($u,terms) {}
  foreach {lab net dir} $terms {
    lassign $C($gen,$lab) lx ly
    if {$dir eq "-"} { set dir [expr {$ly < ($y1 + $y2) / 2.0 ? "down" : "up"}] }
    lappend C($u,terms) [list $lab $lx $ly $net $dir]
  }
  if {$kind eq "c"} {
    set e [expr {$a / 2.0 + 7.1}]
    set C($u,terms) [list [list T [expr {-$a / 4.0}] -$e $b down] [list B [expr {$a / 4.0}] -$e $c down]]
  }
  load crivreg_core
  units microns
}

# box and terminals as placed: v upside down, h mirrored
proc oriented {u o} {
  global C
  lassign $C($u,box) x1 y1 x2 y2
  set tl {}
  foreach t $C($u,terms) {
    lassign $t lab lx ly net dir
    if {[string match *v* $o]} { set ly [expr {-$ly}]; set dir [expr {$dir eq "up" ? "down" : "up"}] }
    if {[string match *h* $o]} { set lx [expr {-$lx}] }
    lappend tl [list $lab $lx $ly $net $dir]
  }
  if {[string match *v* $o]} { lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2 }
  if {[string match *h* $o]} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
  return [list [list $x1 $y1 $x2 $y2] $tl]
}

set nerr_route 0

# ---- pass 1: cells, x positions ----
foreach row $rows {
  foreach seg [lrange $row 1 end] {
    if {[lindex $seg 0] eq "~"} continue
    foreach u [lindex $seg 2] {
      if {[string index $u 0] ne "~"} { unitcell [lindex [split [string trimleft $u +] /] 0] }
    }
  }
}
set ntr [llength $edge]
set xdev [expr {$ntr * $trp + 2.0}]
set nrow [llength $rows]

# placed(k): {unit orient cx segment-index}; segs(k): {kind net xl xr}
for {set k 0} {$k < $nrow} {incr k} {
  set row [lindex $rows $k]
  set ro [lindex $row 0]
  set x [expr {[lindex $row 1 0] eq "c" ? 1.0 : $xdev}]
  set pl {}
  set sl {}
  foreach seg [lrange $row 1 end] {
    lassign $seg kind wnet units
    if {$kind eq "~"} { set x [expr {$x + $wnet}]; continue }
    set xl $x
    set x [expr {$x + $ringm + 0.5}]
    foreach t $units {
      if {[string index $t 0] eq "~"} { set x [expr {$x + [string range $t 1 end]}]; continue }
      lassign [split [string trimleft $t +] /] u o
      set o "[string map {- {}} $ro]$o"
      lassign [lindex [oriented $u $o] 0] bx1 by1 bx2 by2
      if {[string index $t 0] eq "+"} {
        set cx [r5 [expr {$xl0 - $bx1}]]
        set x [expr {max($x, $cx + $bx2 + $gap)}]
      } else {
        set cx [r5 [expr {$x - $bx1}]]
        set xl0 [expr {$cx + $bx1}]
        set x [expr {$cx + $bx2 + $gap}]
      }
      lappend pl [list $u $o $cx [llength $sl]]
    }
    set x [expr {$x - $gap + $ringm + 0.5}]
    lappend sl [list $kind $wnet $xl $x {*}[lrange $seg 3 end]]
    set x [expr {$x + $segm}]
  }
  set placed($k) $pl
  set segs($k) $sl
}

# ---- terminals: stubs to the channels, straps to the rings ----
# stub: {x ly net dir row unit label}, ly from the unit's centre or "ringS" (segment S)
for {set k 0} {$k < $nrow} {incr k} {
  set st {}
  set sp {}
  set i 0
  foreach p $placed($k) {
    lassign $p u o cx si
    lassign [lindex $segs($k) $si] kind wnet
    lassign [oriented $u $o] b tl
    foreach t $tl {
      lassign $t lab lx ly net dir
      set x [expr {$cx + $lx}]
      if {$kind in {n p} && $net eq $wnet} {
        lappend sp [list $x $ly $dir $i $net]
      } else {
        lappend st [list $x $ly $net $dir $k $i $lab]
      }
    }
    incr i
  }
  set ro [lindex [lindex $rows $k] 0]
  set si 0
  foreach s $segs($k) {
    lassign $s kind wnet xl xr
    if {$kind in {n p}} {
      set td [expr {$ro eq "v" ? "down" : "up"}]
      foreach opt [lrange $s 4 end] { if {$opt in {up down}} { set td $opt } }
      lappend st [list $xl ring$si $wnet $td $k -1 T]
    }
    incr si
  }
  set stubs($k) $st
  set straps($k) $sp
}

# ---- pass 2: tracks of each channel; channel k lies under row k ----
proc rank {n} {
  global order
  set i [lsearch $order $n]
  return [expr {$i < 0 ? 1000 : $i}]
}
proc byrank {l} { return [lsort -command {apply {{a b} {expr {[rank $a] - [rank $b]}}}} $l] }
# per channel, from below: {key net}; {} between the halves
for {set k 0} {$k <= $nrow} {incr k} {
  set up {}
  set dn {}
  if {$k > 0} { foreach s $stubs([expr {$k-1}]) { if {[lindex $s 3] eq "up" && [lindex $s 2] ni $up} { lappend up [lindex $s 2] } } }
  if {$k < $nrow} { foreach s $stubs($k) { if {[lindex $s 3] eq "down" && [lindex $s 2] ni $dn} { lappend dn [lindex $s 2] } } }
  foreach g $follow {
    foreach m $g {
      foreach o $g {
        if {$o in $up && $m ni $up && $m ni $dn} { lappend up $m }
        if {$o in $dn && $m ni $dn && $m ni $up} { lappend dn $m }
      }
    }
  }
  set both {}
  foreach n $up { if {$n in $dn} { lappend both $n } }
  set lo {}
  set hi {}
  foreach n $up { if {$n ni $both} { lappend lo $n } }
  foreach n $dn { if {$n ni $both} { lappend hi $n } }
  set tr {}
  set bl {}
  foreach grp [list [byrank $lo] [byrank $both] [lreverse [byrank $hi]]] sep {1 1 0} {
    foreach n $grp {
      set b [lsearch -index 0 [lmap g $blocks {list [expr {$n in $g}]}] 1]
      if {$b < 0} { lappend tr [list $n $n]; continue }
      if {$b in $bl} continue
      lappend bl $b
      lappend tr [list VSS/a$b VSS]
      foreach m [lindex $blocks $b] { if {$m in $up || $m in $dn} { lappend tr [list $m $m] } }
      lappend tr [list VSS/b$b VSS]
    }
    if {$sep} { lappend tr {} }
  }
  set chblk($k) $bl
  set chan($k) $tr
}

# y of rows and tracks
set y 0.0
set rowy {}
for {set k 0} {$k <= $nrow} {incr k} {
  set y [expr {$y + $chm}]
  set ng 0
  foreach e $chan($k) {
    if {$e eq {}} {
      incr ng
      if {$ng == 2} { set y [expr {$y + 0.8 - $tp}] }
      continue
    }
    lassign $e key net
    set TY($k,$key) [r5 $y]
    set y [expr {$y + $tp}]
  }
  set y [expr {$y - $tp + $chm}]
  if {$k == $nrow} break
  set lo 0; set hi 0
  set cap [expr {[lindex $rows $k 1 0] eq "c"}]
  foreach p $placed($k) {
    lassign [lindex [oriented [lindex $p 0] [lindex $p 1]] 0] bx1 by1 bx2 by2
    if {$by1 < $lo} { set lo $by1 }
    if {$by2 > $hi} { set hi $by2 }
  }
  set yb [r5 [expr {$y + 0.4}]]
  set yc [r5 [expr {$yb + $ringm - $lo}]]
  set yt [r5 [expr {$yc + $hi + $ringm}]]
  # ring extents of each segment: the row's, or from the top down
  set si 0
  foreach s $segs($k) {
    set SY($k,$si) [list $yc $yb $yt]
    if {"top" in [lrange $s 4 end]} {
      set slo 0; set shi 0
      foreach p $placed($k) {
        if {[lindex $p 3] != $si} continue
        lassign [lindex [oriented [lindex $p 0] [lindex $p 1]] 0] bx1 by1 bx2 by2
        set slo [expr {min($slo, $by1)}]
        set shi [expr {max($shi, $by2)}]
      }
      set sc [r5 [expr {$yt - $ringm - $shi}]]
      set SY($k,$si) [list $sc [r5 [expr {$sc + $slo - $ringm}]] $yt]
    }
    incr si
  }
  # MIMs on the row's floor: short leads
  set ucy {}
  foreach p $placed($k) {
    lassign [lindex [oriented [lindex $p 0] [lindex $p 1]] 0] bx1 by1 bx2 by2
    lappend ucy [expr {$cap ? [r5 [expr {$yb + $ringm - $by1}]] : [lindex $SY($k,[lindex $p 3]) 0]}]
  }
  set uy($k) $ucy
  lappend rowy [list $yc $yb $yt]
  set y [expr {$yt + 0.4}]
}

# stubs placed: {x y net track-y dir unit label channel}; track spans
set m2 {}
array set XS {}
for {set k 0} {$k < $nrow} {incr k} {
  lassign [lindex $rowy $k] yc yb yt
  set abs {}
  foreach s $stubs($k) {
    lassign $s x ly net dir kk i lab
    if {[string match ring* $ly]} {
      lassign $SY($k,[string range $ly 4 end]) sc sb sy
      set ya [expr {$dir eq "up" ? $sy : $sb}]
    } else { set ya [expr {[lindex $uy($k) $i] + $ly}] }
    set ch [expr {$dir eq "up" ? $k + 1 : $k}]
    set ty $TY($ch,$net)
    lappend abs [list $x $ya $net $ty $dir $i $lab $ch]
    lappend XS($ch,$net) $x
  }
  set astub($k) $abs
}
foreach key [array names XS] {
  set l [lsort -real $XS($key)]
  set XR($key) [list [lindex $l 0] [lindex $l end]]
}
# a follower with no stub of its own in a channel: its partner's span
for {set k 0} {$k <= $nrow} {incr k} {
  foreach g $follow {
    foreach m $g {
      if {![info exists TY($k,$m)] || [info exists XR($k,$m)]} continue
      foreach o $g {
        if {[info exists XS($k,$o)] && [llength $XS($k,$o)]} {
          set XR($k,$m) $XR($k,$o)
          set XS($k,$m) {}
          break
        }
      }
    }
  }
}
# shields, spans set after the trunks
for {set k 0} {$k <= $nrow} {incr k} {
  foreach b $chblk($k) {
    set xa 1e9
    foreach m [lindex $blocks $b] { if {[info exists XR($k,$m)]} { set xa [expr {min($xa, [lindex $XR($k,$m) 0])}] } }
    foreach n "VSS/a$b VSS/b$b" { set XR($k,$n) [list $xa $xa]; set XS($k,$n) {} }
  }
}

# ---- trunks: edge nets at the left, others over one of their stubs ----
set i 0
foreach n $edge { set TX($n) [expr {1.0 + $i * $trp}]; incr i }
proc netof {key} { return [lindex [split [lindex [split $key ,] 1] /] 0] }
set m4 {}
foreach key [array names XR] {
  set net [netof $key]
  lappend NT($net) $key
}
foreach n $edge {
  set ys {}
  foreach key $NT($n) {
    lassign $XR($key) a b
    set XR($key) [list $TX($n) $b]
    lappend ys $TY($key)
  }
  set ys [lsort -real $ys]
  lappend m4 [list $TX($n) [lindex $ys 0] [expr {max([lindex $ys end], [lindex $ys 0] + 2.0)}] $n]
}
# a matched block's trunks keep $bsep from other nets' trunks
set bsep 2.4
proc blockof {n} {
  global blocks
  return [lsearch -index 0 [lmap g $blocks {list [expr {$n in $g}]}] 1]
}
proc clash {x ya yb {n ""}} {
  global m4 bsep edge
  foreach t $m4 {
    lassign $t x2 y1 y2 n2
    set d 0.6
    if {$n ni $edge && $n2 ni $edge && [blockof $n] != [blockof $n2]} { set d $bsep }
    if {abs($x - $x2) < $d && $ya < $y2 + 0.6 && $yb > $y1 - 0.6} { return 1 }
  }
  return 0
}
set tnets {}
foreach g $blocks { foreach n $g { if {[info exists NT($n)]} { lappend tnets $n } } }
foreach n [lsort [array names NT]] { if {$n ni $tnets} { lappend tnets $n } }
foreach n $tnets {
  if {$n in $edge} continue
  set keys $NT($n)
  if {[llength $keys] < 2} continue
  set ys {}
  set cand {}
  foreach key $keys { lappend ys $TY($key); foreach x $XS($key) { lappend cand $x } }
  set ys [lsort -real $ys]
  set ya [lindex $ys 0]
  set yb [lindex $ys end]
  set steps {0 0.6 -0.6 1.2 -1.2}
  # a block's later nets beside its first
  set bi [lsearch -index 0 [lmap g $blocks {list [expr {$n in $g}]}] 1]
  if {$bi >= 0 && [lsearch [lindex $blocks $bi] $n] > 0} {
    set f [lindex $blocks $bi 0]
    set cand [list [expr {$TX($f) + 0.6 * [lsearch [lindex $blocks $bi] $n]}]]
    set steps {0 -1.2 0.6 -1.8}
  }
  set best {}
  foreach x [lsort -real -unique $cand] {
    foreach dx $steps {
      set xt [expr {$x + $dx}]
      if {[clash $xt $ya $yb $n]} continue
      set cost [expr {abs($dx)}]
      foreach key $keys {
        lassign $XR($key) xa xb
        set cost [expr {$cost + max($xb, $xt) - min($xa, $xt) - ($xb - $xa)}]
      }
      # ties to the first candidate, whatever the rounding
      if {$best eq {} || $cost < [lindex $best 1] - 1e-6} { set best [list $xt $cost] }
      break
    }
  }
  if {$best eq {}} { puts "route: no trunk place for $n"; incr nerr_route; continue }
  set xt [lindex $best 0]
  set TX($n) $xt
  foreach key $keys {
    lassign $XR($key) a b
    set XR($key) [list [expr {min($a, $xt)}] [expr {max($b, $xt)}]]
  }
  lappend m4 [list $xt $ya $yb $n]
}

# a block's mirror pairs alike, shields from the VSS trunk
for {set k 0} {$k <= $nrow} {incr k} {
  foreach b $chblk($k) {
    set xa 1e9
    set xb -1e9
    foreach m [lindex $blocks $b] {
      if {![info exists XR($k,$m)]} continue
      lassign $XR($k,$m) a c
      set xa [expr {min($xa, $a)}]
      set xb [expr {max($xb, $c)}]
    }
    # mirror pairs alike: first and last, and so on inwards
    set g [lindex $blocks $b]
    for {set i 0} {$i < [llength $g] / 2} {incr i} {
      set ma [lindex $g $i]
      set mb [lindex $g end-$i]
      if {![info exists XR($k,$ma)] || ![info exists XR($k,$mb)]} continue
      lassign $XR($k,$ma) a1 c1
      lassign $XR($k,$mb) a2 c2
      set XR($k,$ma) [list [expr {min($a1, $a2)}] [expr {max($c1, $c2)}]]
      set XR($k,$mb) $XR($k,$ma)
    }
    foreach n "VSS/a$b VSS/b$b" { set XR($k,$n) [list $TX(VSS) $xb] }
  }
}
# runs end at the rows' right edge at most
set xedge -1e9
for {set k 0} {$k < $nrow} {incr k} { foreach s $segs($k) { set xedge [expr {max($xedge, [lindex $s 3])}] } }
set xedge [expr {$xedge - 0.15}]
foreach {net len} $runs {
  foreach key $NT($net) {
    if {![llength $XS($key)]} continue
    set k [lindex [split $key ,] 0]
    lassign $XR($key) xa xb
    set xb [expr {min($xb + $len, $xedge)}]
    set XR($key) [list $xa $xb]
    set RUN($net) [list $key $xb]
    foreach b $chblk($k) {
      if {$net ni [lindex $blocks $b]} continue
      foreach n "VSS/a$b VSS/b$b" { set XR($k,$n) [list $TX(VSS) $xb] }
    }
  }
}

# ---- draw ----
box values 0 0 0 0
set v2 {}
for {set k 0} {$k < $nrow} {incr k} {
  lassign [lindex $rowy $k] yc yb yt
  set i 0
  foreach p $placed($k) {
    lassign $p u o cx
    set cy [lindex $uy($k) $i]
    box values 0 0 0 0
    if {$o eq ""} {
      getcell $C($u,cell) child 0 0 parent ${cx}um ${cy}um
    } else {
      getcell $C($u,cell) [string map {vh 180} $o] child 0 0 parent ${cx}um ${cy}um
    }
    identify ${u}_[incr i]_r$k
    units microns
  }
  # tie rings: substrate ties around NMOS, well ties in each NWell
  set si 0
  foreach s $segs($k) {
    lassign $s kind wnet xl xr
    lassign $SY($k,$si) sc sb sy
    incr si
    bx $xl $sb $xr $sy
    if {$kind eq "n"} { sg13g2::subconn_guard_draw }
    if {$kind eq "p"} { sg13g2::nwell_draw }
    units microns
  }
  # straps to the ring; Metal2 too, for a narrow device's pad (M2.d)
  foreach s $straps($k) {
    lassign $s x ly dir i net
    set ya [expr {[lindex $uy($k) $i] + $ly}]
    lassign $SY($k,[lindex $placed($k) $i 3]) sc sb sy
    set yr [expr {$dir eq "up" ? $sy : $sb}]
    set y1 [expr {min($ya, $yr)}]
    set y2 [expr {max($ya, $yr)}]
    rect m1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    lappend m2 [list $x $y1 $y2 $net "$k [lindex $placed($k) $i 0] strap"]
  }
  # stubs: M2 from the terminal to its track, via2 on the track
  foreach s $astub($k) {
    lassign $s x ya net ty dir i lab
    set sg [expr {$dir eq "up" ? 1 : -1}]
    if {$i < 0} {
      at $x $ya; via 1
    } else {
      set u [lindex $placed($k) $i 0]
      # contacts of a narrow device carry too little Metal1 (M1.d)
      # and its gate takes its via1 0.4 um further out
      if {[narrow $u]} {
        if {$lab ne "G"} {
          rect m1 [expr {$x - 0.13}] [expr {min($ya, $ya + $sg * 0.5)}] [expr {$x + 0.13}] [expr {max($ya, $ya + $sg * 0.5)}]
        } else {
          rect m1 [expr {$x - 0.13}] [expr {min($ya, $ya + $sg * 0.55)}] [expr {$x + 0.13}] [expr {max($ya, $ya + $sg * 0.55)}]
          set ya [expr {$ya + $sg * 0.4}]
          at $x $ya; via 1
        }
      }
      if {[lindex $U($u) 0] eq "c"} {
        # via stack from Metal5 down to Metal2
        at $x $ya; via 4
        at $x $ya 0.25; paint m4
        at $x $ya; via 3
        at $x $ya 0.25; paint m3
        at $x $ya; via 2
      }
    }
    set y1 [expr {min($ya, $ty) - 0.1}]
    set y2 [expr {max($ya, $ty) + 0.1}]
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    lappend v2 [list $x $ty $net]
    lappend m2 [list $x $y1 $y2 $net "$k [expr {$i < 0 ? "ring" : [lindex $placed($k) $i 0]}] $lab"]
  }
}

# stubs of different nets apart, close ones of a net bridged
set n2 [llength $m2]
for {set a 0} {$a < $n2} {incr a} {
  lassign [lindex $m2 $a] xa y1a y2a na wa
  for {set b [expr {$a + 1}]} {$b < $n2} {incr b} {
    lassign [lindex $m2 $b] xb y1b y2b nb wb
    if {abs($xa - $xb) >= 0.42 || $y1a >= $y2b + 0.21 || $y1b >= $y2a + 0.21} continue
    if {$na ne $nb} {
      puts "route: stubs of $na ($wa) and $nb ($wb) meet at x [format %.2f $xa], y [format %.2f $y1a]"
      incr nerr_route
    } elseif {$xa != $xb} {
      set ya [expr {max($y1a, $y1b)}]
      set yb [expr {min($y2a, $y2b)}]
      if {$yb < $ya + 0.2} { set yb [expr {$ya + 0.2}] }
      rect m2 [expr {min($xa, $xb) - 0.1}] [expr {$ya - 0.05}] [expr {max($xa, $xb) + 0.1}] [expr {$yb + 0.05}]
    }
  }
}

# via2 on the tracks; one for two close stubs of a net (V2.b)
set done {}
foreach v [lsort -real -index 0 $v2] {
  lassign $v x ty net
  set near 0
  foreach d $done {
    if {[lindex $d 2] eq $net && [lindex $d 1] == $ty && abs([lindex $d 0] - $x) < 0.45} { set near 1; break }
  }
  if {$near} continue
  at $x $ty; via 2
  lappend done $v
}

# tracks (M3), via3 to their trunk, trunks (M4)
foreach key [array names XR] {
  set net [netof $key]
  lassign $XR($key) xa xb
  # M3.d: at least 0.5 um long
  set xb [expr {max($xb, $xa + 0.2)}]
  set ty $TY($key)
  rect m3 [expr {$xa - 0.15}] [expr {$ty - 0.15}] [expr {$xb + 0.15}] [expr {$ty + 0.15}]
  if {[info exists TX($net)] && ($net in $edge || [llength $NT($net)] > 1)} { at $TX($net) $ty; via 3 }
}
foreach t $m4 {
  lassign $t xt ya yb net
  rect m4 [expr {$xt - 0.15}] [expr {$ya - 0.15}] [expr {$xt + 0.15}] [expr {$yb + 0.15}]
}

# labels: on a pin's end, the trunk's top, or a lone track's left end
foreach net [lsort [array names NT]] {
  set done 0
  if {[info exists RUN($net)]} {
    lassign $RUN($net) key xb
    set ty $TY($key)
    bx [expr {$xb - 0.15}] [expr {$ty - 0.15}] [expr {$xb + 0.15}] [expr {$ty + 0.15}]
    label $net c m3
    set done 1
  }
  foreach t $m4 {
    lassign $t xt ya yb n
    if {!$done && $n eq $net} {
      bx [expr {$xt - 0.15}] [expr {$yb - 0.15}] [expr {$xt + 0.15}] [expr {$yb + 0.15}]
      label $net c m4
      set done 1
      break
    }
  }
  if {!$done} {
    set key [lindex $NT($net) 0]
    lassign $XR($key) xa xb
    set ty $TY($key)
    bx [expr {$xa - 0.15}] [expr {$ty - 0.15}] [expr {$xa + 0.15}] [expr {$ty + 0.15}]
    label $net c m3
  }
  if {$net in $ports} { select area label; port make; select clear }
}

# ---- checks and output ----
units microns
select top cell
puts "crivreg_core box (um): [box values]"
drc on
drc style drc(full)
drc check
drc catchup
set why [drc listall why]
set nerr $nerr_route
foreach {msg boxes} $why {
  puts "magic drc: $msg ([llength $boxes]) [lrange $boxes 0 1]"
  incr nerr [llength $boxes]
}
puts "magic_drc_errors = $nerr"
save crivreg_core
gds write crivreg_core.gds
quit -noprompt

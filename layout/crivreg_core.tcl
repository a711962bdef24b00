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
  XN4a  {n 0.5 0.5 SNS SNS xn}
  XN4b  {n 0.15 20 xn SNS VSS}
  XN5   {n 3 6 PCB NB VSS}
  XS2   {n 0.5 2 st NB VSS}
  XS3   {n 0.3 0.5 PB st ng}
  XP1   {p 2 2 ng PB VIN}
  XP2   {p 2 2 PB PB VIN}
  XP3   {p 2 2 NB PB VIN}
  XP4   {p 2 2 SNS PB VIN}
  XP5a  {p 4 1 PCB PCB yp}
  XP5b  {p 0.4 2 yp PCB VIN}
  XS1   {p 0.15 20 st SNS yp}
  XMT   {p 2 2 TAIL PB VIN}
  XMI1  {p 10 1 FL VFB TAIL}
  XMI2  {p 10 1 FR VREF TAIL}
  XMN1  {n 3 6 FL NB VSS}
  XMN2  {n 3 6 FR NB VSS}
  XMC1  {n 8 1 ML GL FL}
  XMC2  {n 8 1 V1 GR FR}
  XMB1  {n 4 2 GL FL SBL}
  XMB2  {n 4 2 GR FR SBR}
  XMBL1 {p 2 2 GL PB VIN}
  XMBL2 {p 2 2 GR PB VIN}
  XMP1  {p 4 4 ML ML VIN}
  XMP2  {p 4 4 PR ML VIN}
  XMPC2 {p 8 1 V1 PCB PR}
  XM2   {n 1 3.3 D2 V1 VSS}
  XMF   {n 1 3.3 VOUT V1 VSS}
  XMP3  {p 10 0.5 D2 D2 VIN}
  XMP4  {p 10 0.5 VG D2 VIN}
  XMN4  {n 3 6 VG NB VSS}
}
# input pair's end dummies, gate on VIN
# A gate on TAIL stops ngspice's operating point at VIN = 0, cold: TAIL then
# rests on leakage alone, and the rounding in each PSP gate resistor's stamp
# (the kit's RINT) moves the gate's net by more than Newton's tolerance.
array set U {
  DUM   {p 10 1 TAIL VIN TAIL}
}
# rppd snakes of 0.5u legs: legs, drawn leg, ends. Magic extracts a snake's
# leg shorter than drawn (4 %), so the legs are drawn long enough that the
# extracted l is the schematic's 13u.
array set U {
  XR    {r 8 13.395 rs VSS}
  XRD1  {r 13 13.445 SBL VSS}
  XRD2  {r 13 13.445 SBR VSS}
}
# MIMs: side, top plate (high-impedance node), bottom plate
array set U {
  XCM1  {c 57.8 V1 VOUT}
  XCM2  {c 20 VG VOUT}
}

# ---- floorplan, bottom row first: {segment kind, well or tie net, units} ----
# wiring: M2 stub from each terminal to an M3 track in the channel above
# (drain, source) or below (gate); one M4 trunk a net on the left
set rows {
  { {n VSS {XN2 XN2 XN1 XN2 XN2  XN3 XN5 XS2 XS3 XN4a XN4b  XMN4 XMN4 XMN4}} }
  { {n VSS {XMN1 XMN2 XMN2 XMN1 XMN1 XMN2 XMN2 XMN1  XM2 XMF}} }
  { {n VSS {XMN2 XMN1 XMN1 XMN2 XMN2 XMN1 XMN1 XMN2}} {n VSS {XMC1 XMC2 XMC1 XMC2 XMC1 XMC2}} }
  { {n VSS {XMB1 XMB2 XMB2 XMB1}} {r VSS {XRD1 XRD2 XR}} }
  { {p VIN {XMT XMT XMT XMT XMT XMT XMT XMT  XMBL1 XMBL2 XP1 XP2 XP3 XP4 XS1 XMP3 XMP4}} }
  { {p TAIL {DUM XMI1 XMI2 DUM}} {p VIN {XMP1 XMP2 XMP2 XMP1 XMP2 XMP1 XMP1 XMP2}} }
  { {p TAIL {DUM XMI2 XMI1 DUM}} {p VIN {XMPC2 XMPC2 XP5a XP5b}} }
  { {c - {XCM1 XCM2}} }
}
# port order, then the internal nets that get a trunk label too
set ports {VIN VSS VREF VFB VOUT VG}

# ---- pitches (um) ----
set gap 1.0      ;# between device boxes
set ringm 0.8    ;# device box to tie ring centre line
set segm 3.0     ;# between segments
set tp 0.55      ;# track pitch
set trp 0.6      ;# trunk pitch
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

# ---- generate a unit's cell once; note its box and terminals ----
proc unitcell {u} {
  global U C
  if {[info exists C($u,cell)]} return
  lassign $U($u) kind a b c d e
  switch $kind {
    n - p {
        set gen [list sg13_lv_[string map {n nmos p pmos} $kind] w $a l $b nf 1 \
                   topc 0 botc 1 viagate 100]
        # under 0.45 um the full-length gate contact comes too near the ends
        if {$a < 0.45} { lappend gen polycov 50 viagate 0 }
        set terms [list D $c up S $e up G $d down] }
    r { set gen [list rppd w 0.5 l $b nx $a snake 1 bar 0 guard 1]
        set terms [list R1 $c - R2 $d - B VSS down] }
    c { set gen [list cap_cmim w $a l $a]
        set terms {} }
  }
  # one cell for each set of sizes
  if {![info exists C($gen)]} {
    set C($gen) [magic::gencell_makecell sg13g2::[lindex $gen 0] {*}[lrange $gen 1 end]]
    # terminals, from the generator's labels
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
  set c0 $C($gen)
  set C($u,cell) $c0
  set tl {}
  foreach {lab net dir} $terms { lappend tl {*}$C($gen,$lab) $net $dir }
  # box of the cell, from a probe instance
  load scratch
  units microns
  box values 0 0 0 0
  getcell $c0 child 0 0 parent 0 0
  units microns
  set C($u,box) [box values]
  lassign $C($u,box) x1 y1 x2 y2
  delete
  set C($u,terms) {}
  foreach {lx ly net dir} $tl {
    if {$dir eq "-"} { set dir [expr {$ly < ($y1 + $y2) / 2.0 ? "down" : "up"}] }
    lappend C($u,terms) $lx $ly $net $dir
  }
  load crivreg_core
  units microns
}

# ---- pass 1: cells, x positions, stubs per row ----
proc dbg {} { global C; foreach k [lsort [array names C *,terms]] { puts "DBG $k $C($k) box $C([string map {,terms ,box} $k])" } }
set x0 0.0
set nets {}
foreach n $ports { lappend nets $n }
foreach row $rows {
  foreach seg $row {
    lassign $seg kind wnet units
    if {$wnet ni {- VSS} && $wnet ni $nets} { lappend nets $wnet }
    foreach u $units {
      unitcell $u
      foreach {lx ly net dir} $C($u,terms) { if {$net ni $nets} { lappend nets $net } }
      if {$kind eq "c"} { foreach net [lrange $U($u) 2 3] { if {$net ni $nets} { lappend nets $net } } }
    }
  }
}
dbg
set ntr [llength $nets]
set xdev [expr {$ntr * $trp + 3.0}]

set placed {}   ;# per row: list of {unit cx segment}
set segs {}     ;# per row: list of {kind net xl xr}
set ri 0
foreach row $rows {
  # the MIMs may stand over the trunks, which end below them
  set x [expr {[lindex $row 0 0] eq "c" ? 1.0 : $xdev}]
  set pl {}
  set sl {}
  foreach seg $row {
    lassign $seg kind wnet units
    set xl $x
    set x [expr {$x + $ringm + 0.5}]
    foreach u $units {
      lassign $C($u,box) bx1 by1 bx2 by2
      set cx [r5 [expr {$x - $bx1}]]
      lappend pl [list $u $cx]
      set x [expr {$cx + $bx2 + $gap}]
    }
    set x [expr {$x - $gap + $ringm + 0.5}]
    lappend sl [list $kind $wnet $xl $x]
    set x [expr {$x + $segm}]
  }
  lappend placed $pl
  lappend segs $sl
  incr ri
}

# cap terminals: via stacks under the tabs that captabs draws
proc capterms {u} {
  global U C
  lassign $U($u) kind s top bot
  set e [expr {$s / 2.0 + 7.1}]
  return [list [expr {-$s / 4.0}] -$e $top down [expr {$s / 4.0}] -$e $bot down]
}

# stubs of each row: {x y net dir}
set stubs {}
set ri 0
foreach row $rows {
  set st {}
  set di 0
  foreach p [lindex $placed $ri] {
    lassign $p u cx
    if {[lindex $U($u) 0] eq "c"} {
      foreach {lx ly net dir} [capterms $u] { lappend st [list [expr {$cx + $lx}] $ly $net $dir $di] }
    } else {
      foreach {lx ly net dir} $C($u,terms) { lappend st [list [expr {$cx + $lx}] $ly $net $dir $di] }
    }
    incr di
  }
  foreach s [lindex $segs $ri] {
    lassign $s kind wnet xl xr
    if {$kind in {n p}} { lappend st [list $xl rb $wnet down] }
  }
  lappend stubs $st
  incr ri
}

# ---- pass 2: y positions; channel k lies under row k ----
proc netsof {st dir} {
  set l {}
  foreach s $st { if {[lindex $s 3] eq $dir && [lindex $s 2] ni $l} { lappend l [lindex $s 2] } }
  return $l
}
set y 0.0
set rowy {}       ;# per row: {ycentre ybottom-ring ytop-ring}
set trk {}        ;# {net y xmin xmax}
set nrow [llength $rows]
array set TY {}
for {set k 0} {$k <= $nrow} {incr k} {
  # lower half: up stubs of the row below; upper half: down stubs of this row
  set y [expr {$y + $chm}]
  if {$k > 0} {
    foreach n [netsof [lindex $stubs [expr {$k-1}]] up] {
      set TY($k,up,$n) [r5 $y]
      set y [expr {$y + $tp}]
    }
  }
  set y [expr {$y + 0.8}]
  if {$k < $nrow} {
    foreach n [netsof [lindex $stubs $k] down] {
      set TY($k,down,$n) [r5 $y]
      set y [expr {$y + $tp}]
    }
  }
  set y [expr {$y + $chm}]
  if {$k == $nrow} break
  # row k: tallest box sets the ring
  set lo 0; set hi 0
  foreach p [lindex $placed $k] {
    lassign $C([lindex $p 0],box) bx1 by1 bx2 by2
    if {$by1 < $lo} { set lo $by1 }
    if {$by2 > $hi} { set hi $by2 }
  }
  set yc [r5 [expr {$y + $ringm + 0.4 - $lo}]]
  # MIM terminals hang 7.5 um under the plates
  if {[lindex [lindex $rows $k] 0 0] eq "c"} { set yc [r5 [expr {$yc + 7.5}]] }
  set yb [r5 [expr {$yc + $lo - $ringm}]]
  set yt [r5 [expr {$yc + $hi + $ringm}]]
  lappend rowy [list $yc $yb $yt]
  set y [expr {$yt + 0.4}]
}

# ---- draw ----
box values 0 0 0 0
set wires {}   ;# tracks in use: net,y -> {xmin xmax}
for {set k 0} {$k < $nrow} {incr k} {
  lassign [lindex $rowy $k] yc yb yt
  # devices
  set i 0
  foreach p [lindex $placed $k] {
    lassign $p u cx
    box values 0 0 0 0
    getcell $C($u,cell) child 0 0 parent ${cx}um ${yc}um
    identify ${u}_[incr i]_r$k
    units microns
  }
  # tie rings: substrate ties around NMOS, well ties in each NWell
  foreach s [lindex $segs $k] {
    lassign $s kind wnet xl xr
    bx $xl $yb $xr $yt
    if {$kind eq "n"} { sg13g2::subconn_guard_draw }
    if {$kind eq "p"} { sg13g2::nwell_draw }
    units microns
  }
  # stubs: M2 from the terminal to its track, via2 on the track
  foreach s [lindex $stubs $k] {
    lassign $s x ly net dir
    if {$ly eq "rb"} {
      set ly $yb
      at $x $ly; via 1
    } else {
      set ly [expr {$yc + $ly}]
      # contacts of a narrow device carry too little Metal1 (M1.d)
      set u [lindex [lindex [lindex $placed $k] [lindex $s 4]] 0]
      # and their gate takes its via1 0.4 um further down
      if {[lindex $U($u) 0] in {n p} && [lindex $U($u) 1] < 0.45} {
        if {$dir eq "up"} {
          rect m1 [expr {$x - 0.13}] $ly [expr {$x + 0.13}] [expr {$ly + 0.5}]
        } else {
          rect m1 [expr {$x - 0.13}] [expr {$ly - 0.55}] [expr {$x + 0.13}] $ly
          set ly [expr {$ly - 0.4}]
          at $x $ly; via 1
        }
      }
    }
    if {$dir eq "up"} { set ty $TY([expr {$k+1}],up,$net) } else { set ty $TY($k,down,$net) }
    if {[lindex $U([lindex [lindex [lindex $placed $k] 0] 0]) 0] eq "c"} {
      # via stack from Metal5 down to Metal2
      at $x $ly; via 4
      at $x $ly 0.25; paint m4
      at $x $ly; via 3
      at $x $ly 0.25; paint m3
      at $x $ly; via 2
    }
    set y1 [expr {min($ly, $ty) - 0.1}]
    set y2 [expr {max($ly, $ty) + 0.1}]
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    at $x $ty; via 2
    set key $net,$ty
    if {[info exists W($key)]} {
      set W($key) [list [expr {min([lindex $W($key) 0], $x)}] [expr {max([lindex $W($key) 1], $x)}]]
    } else { set W($key) [list $x $x] }
  }
}

# tracks (M3) from the trunk to the last stub; trunks (M4) with via3
set i 0
foreach n $nets { set TX($n) [expr {1.0 + $i * $trp}]; incr i }
foreach key [array names W] {
  lassign [split $key ,] net ty
  lassign $W($key) xa xb
  set xt $TX($net)
  rect m3 [expr {$xt - 0.15}] [expr {$ty - 0.15}] [expr {$xb + 0.15}] [expr {$ty + 0.15}]
  at $xt $ty; via 3
  lappend TYS($net) $ty
}
foreach net $nets {
  set ys [lsort -real $TYS($net)]
  set ya [lindex $ys 0]
  set yz [expr {max([lindex $ys end], $ya + 2.0)}]
  set xt $TX($net)
  rect m4 [expr {$xt - 0.15}] [expr {$ya - 0.15}] [expr {$xt + 0.15}] [expr {$yz + 0.15}]
  # net label on the trunk's top
  bx [expr {$xt - 0.15}] [expr {$yz - 0.15}] [expr {$xt + 0.15}] [expr {$yz + 0.15}]
  label $net c m4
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
set nerr 0
foreach {msg boxes} $why {
  puts "magic drc: $msg ([llength $boxes]) [lrange $boxes 0 1]"
  incr nerr [llength $boxes]
}
puts "magic_drc_errors = $nerr"
save crivreg_core
gds write crivreg_core.gds
quit -noprompt

# cp_ssc: the pump-and-sensing cell of friar-clock (xschem/cp_ssc.sch) drawn in Magic.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp_ssc.tcl
# Writes build/layout/cp_ssc.gds (and the .mag cells in build/layout/mag/).
#
# Plan. Every device comes from the kit's generators (sky130::sky130_fd_pr__*_draw), each in its own
# guard ring (the ring is its body tap). Devices stand in rows of one well kind, their rings
# bottom-aligned on a local-interconnect bar that carries the body to vss or vdd. Above each row is
# its channel: one horizontal metal-1 track per net of the row; each source/drain column and each
# gate goes up to its track on its own metal-2 stub. A net that is in more than one channel, a port,
# and the nets of the MIM plates run on a vertical metal-2 line in the spine at the left; the ports
# are labelled on those lines at the top. Metal 3 and metal 4 are left to the MIM capacitors, which
# sit over the rows: Cp's bottom plate (metal 3) is vss and screens vc's top plate (metal 4) from
# every wire below it.
#
# Circuit-minded choices:
# - Pump: the UP and DN units (6 + 1 + 2: N = 24 / 28 / 32) stand one finger each in the order
#   6 2 6 6 1 6 6 2 6 (common centroid), with a dummy at each end; source, enable and cascode rows in
#   the same order, so the steering pairs see one centroid.
# - The sensing circuit's binary mirror (fixed half, coarse bits, feeders, diode) is one array of
#   1.5/1 um PMOS fingers, the array closed by dummies at both ends.
# - vc runs on the lowest track of its channels (next to the devices) and its spine line lies
#   between two vss lines; ck4, ck2 and the phase lines stay in the sensing circuit's logic rows,
#   away from the pump's channels.
# - Cx's switches (charge gate, dump, share and empty), the sensing cascode and the pump's steering
#   pairs stand in one NMOS row and the PMOS row over it, sharing one channel (x, vc, s on one track
#   each), with Cx over them; the phase generator's two rows just below, the UP cascodes below
#   those and the DN cascodes above.

set ROOT [pwd]
# every cell is drawn afresh: no cell of an earlier run may be read back
file delete -force $ROOT/build/layout/mag
file mkdir $ROOT/build/layout/mag
cd $ROOT/build/layout/mag
snap internal
drc off

# ---------------------------------------------------------------- geometry helpers (um)
proc um {x} { return [expr {int(round($x * 200.0))}] }
proc B {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }
proc P {layer x0 y0 x1 y1} { B [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]; paint $layer }
proc bb {l} { return [lmap v $l {expr {$v / 200.0}}] }

# via1 centred at (x, y): 0.26 cut box, metal 1 and metal 2 lengthened north and south.
proc v1 {x y} {
    P metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    P metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    P via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 and via3 with the kit's own enclosures.
proc v2 {x y} {
    P metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    B [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw
}
proc v3 {x y} { B [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw }
# mcon from local interconnect to metal 1, centred at (x, y).
proc mc {x y} {
    P metal1 [expr {$x-0.13}] [expr {$y-0.145}] [expr {$x+0.13}] [expr {$y+0.145}]
    P mcon   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# Place CELL with its origin at (x, y) um. getcell puts the cell's fixed box (FIXED_BBOX, which the
# generators set), not its drawn extent, at the box corner.
array set FIXED {}
proc place {cell x y} {
    global FIXED
    set ll [list [expr {[um $x] + [lindex $FIXED($cell) 0]}] [expr {[um $y] + [lindex $FIXED($cell) 1]}]]
    box values {*}$ll {*}$ll
    getcell $cell
}
proc fixed {cell} {
    global FIXED
    set fb {}
    catch {set fb [property FIXED_BBOX]}
    if {[llength $fb] != 4} { select top cell; set fb [box values] }
    set FIXED($cell) $fb
}

# ---------------------------------------------------------------- device cells from the generators
# Each distinct device is one cell; what the routing needs is measured on it: the cell's box, the
# metal-1 box (source/drain columns and gate pads) and the ring's local-interconnect box.
array set CELL {}
proc mkmos {model w l nf {down 0}} {
    global CELL
    set name [string map {. p} "${model}_w${w}_l${l}_f${nf}[expr {$down ? {_d} : {}}]"]
    if {[info exists CELL($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
               [list w $w l $l nf $nf m 1 guard 1 topc [expr {!$down}] botc $down full_metal 1]]
    sky130::sky130_fd_pr__${model}_draw $p
    select top cell
    set cb [box values]
    box values {*}$cb
    select clear; select area metal1; set m1 [select bbox]
    select clear; select area locali; set li [select bbox]
    select clear
    fixed $name
    save $name
    set CELL($name) [list mos [bb $cb] [bb $m1] [bb $li] $nf]
    return $name
}
# Resistor: a snake with an even number of legs (both ends at the bottom); Magic counts each bend,
# so the legs are shortened to give the schematic's length (1.21 um + 0.13 um a bend, measured by
# extraction on this generator). Under 2.4 um one straight leg, its ends at the bottom and top.
proc mkres {l} {
    global CELL
    set nx [expr {$l < 2.4 ? 1 : 2 * int(ceil($l / 20.0))}]
    set extra [expr {$nx == 1 ? 0.0 : 1.21 + 0.13 * ($nx - 1)}]
    set seg [expr {round(($l - $extra) / $nx * 100.0) / 100.0}]
    set name [string map {. p} "res_xhigh_l${l}"]
    if {[info exists CELL($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
               [list l $seg nx $nx snake [expr {$nx > 1}] guard 1 full_metal 1]]
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $p
    select top cell
    set cb [box values]
    box values {*}$cb
    select clear; select area locali; set li [select bbox]
    # the ends: the generator puts the outer legs' contact pads (0.35 um wide) 0.48 um inside the
    # ring's local interconnect (0.17 um wide)
    set r [bb $li]
    set t [list [expr {[lindex $r 0] + 0.65}] [expr {[lindex $r 1] + 0.65}] [expr {[lindex $r 2] - 0.65}] [expr {[lindex $r 3] - 0.65}] $nx]
    select clear
    fixed $name
    save $name
    set CELL($name) [list res [bb $cb] $t $r 1]
    return $name
}
proc mkmim {w} {
    global CELL
    set name [string map {. p} "mim_w${w}"]
    if {[info exists CELL($name)]} { return $name }
    load $name
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w bconnect 0]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    select top cell
    set cb [box values]
    box values {*}$cb
    select clear; select area metal4; set m4 [select bbox]
    select clear; select area metal3; set m3 [select bbox]
    select clear
    fixed $name
    save $name
    set CELL($name) [list mim [bb $cb] [bb $m4] [bb $m3] 1]
    return $name
}

# ---------------------------------------------------------------- the circuit, row by row
# Each row group: well (n, p, or pd: a PMOS row standing over the NMOS row before it, the two
# sharing one channel, as CMOS gates are drawn), then devices: NAME MODEL W L FINGERS DRAIN GATE SOURCE
# (a resistor: NAME res L END1 END2). Multi-finger devices share their diffusion; a row that is
# full goes on in a new row of the same group. Dummies (DUM*) have every terminal on the rail.
set GROUPS {
  {n "sensing: fine DAC diode and sinks (cascoded)" {
    ssc_MNFD  nfet_01v8 0.42 4 32 s_nfdd s_nfd vss
    ssc_MNF4  nfet_01v8 0.42 4 16 s_dg4 s_nfd vss
    ssc_MNF3  nfet_01v8 0.42 4 8 s_dg3 s_nfd vss
    ssc_MNF2  nfet_01v8 0.42 4 4 s_dg2 s_nfd vss
    ssc_MNF1  nfet_01v8 0.42 4 2 s_dg1 s_nfd vss
    ssc_MNF0  nfet_01v8 0.42 4 1 s_dg0 s_nfd vss
    ssc_MNFS  nfet_01v8 0.42 4 1 s_dgs s_nfd vss
    ssc_MNFDC nfet_01v8 0.42 1 32 s_nfd issc s_nfdd
    ssc_MNF4C nfet_01v8 0.42 1 16 s_df4 issc s_dg4
    ssc_MNF3C nfet_01v8 0.42 1 8 s_df3 issc s_dg3
    ssc_MNF2C nfet_01v8 0.42 1 4 s_df2 issc s_dg2
    ssc_MNF1C nfet_01v8 0.42 1 2 s_df1 issc s_dg1
    ssc_MNF0C nfet_01v8 0.42 1 1 s_df0 issc s_dg0
    ssc_MNFSC nfet_01v8 0.42 1 1 s_dfs issc s_dgs
  }}
  {n "sensing: fine DAC steering switches" {
    ssc_MSF0A nfet_01v8 0.42 0.15 1 s_m s_t0b s_df0
    ssc_MSF0B nfet_01v8 0.42 0.15 1 vdd t0 s_df0
    ssc_MSF1A nfet_01v8 0.42 0.15 1 s_m s_t1b s_df1
    ssc_MSF1B nfet_01v8 0.42 0.15 1 vdd t1 s_df1
    ssc_MSF2A nfet_01v8 0.42 0.15 1 s_m s_t2b s_df2
    ssc_MSF2B nfet_01v8 0.42 0.15 1 vdd t2 s_df2
    ssc_MSF3A nfet_01v8 0.42 0.15 1 s_m s_t3b s_df3
    ssc_MSF3B nfet_01v8 0.42 0.15 1 vdd t3 s_df3
    ssc_MSF4A nfet_01v8 0.42 0.15 1 s_m s_t4b s_df4
    ssc_MSF4B nfet_01v8 0.42 0.15 1 vdd t4 s_df4
    ssc_MSFSA nfet_01v8 0.42 0.15 1 s_m s_dsmb s_dfs
    ssc_MSFSB nfet_01v8 0.42 0.15 1 vdd dsm s_dfs
  }}
  {n "sensing: trim-bit inverters, NMOS" {
    ssc_MNIT0 nfet_01v8 0.42 0.15 1 s_t0b t0 vss
    ssc_MNIT1 nfet_01v8 0.42 0.15 1 s_t1b t1 vss
    ssc_MNIT2 nfet_01v8 0.42 0.15 1 s_t2b t2 vss
    ssc_MNIT3 nfet_01v8 0.42 0.15 1 s_t3b t3 vss
    ssc_MNIT4 nfet_01v8 0.42 0.15 1 s_t4b t4 vss
    ssc_MNIT5 nfet_01v8 0.42 0.15 1 s_t5b t5 vss
    ssc_MNIT6 nfet_01v8 0.42 0.15 1 s_t6b t6 vss
    ssc_MNIT7 nfet_01v8 0.42 0.15 1 s_t7b t7 vss
    ssc_MNIT8 nfet_01v8 0.42 0.15 1 s_t8b t8 vss
    ssc_MNIT9 nfet_01v8 0.42 0.15 1 s_t9b t9 vss
    ssc_MNIDSM nfet_01v8 0.42 0.15 1 s_dsmb dsm vss
  }}
  {pd "sensing: trim-bit inverters, PMOS" {
    ssc_MPIT0 pfet_01v8 0.84 0.15 1 s_t0b t0 vdd
    ssc_MPIT1 pfet_01v8 0.84 0.15 1 s_t1b t1 vdd
    ssc_MPIT2 pfet_01v8 0.84 0.15 1 s_t2b t2 vdd
    ssc_MPIT3 pfet_01v8 0.84 0.15 1 s_t3b t3 vdd
    ssc_MPIT4 pfet_01v8 0.84 0.15 1 s_t4b t4 vdd
    ssc_MPIT5 pfet_01v8 0.84 0.15 1 s_t5b t5 vdd
    ssc_MPIT6 pfet_01v8 0.84 0.15 1 s_t6b t6 vdd
    ssc_MPIT7 pfet_01v8 0.84 0.15 1 s_t7b t7 vdd
    ssc_MPIT8 pfet_01v8 0.84 0.15 1 s_t8b t8 vdd
    ssc_MPIT9 pfet_01v8 0.84 0.15 1 s_t9b t9 vdd
    ssc_MPIDSM pfet_01v8 0.84 0.15 1 s_dsmb dsm vdd
  }}
  {n "sensing: degeneration resistors" {
    ssc_RNIN res 14.35 vss s_nsin
    ssc_RNR6 res 9.58 vss s_nsr6
    ssc_RNR0 res 57.31 vss s_nsr0
    ssc_RNR1 res 28.67 vss s_nsr1
    ssc_RNCB res 57.31 vss s_nscb
    ssc_RPCB res 57.31 s_spcb vdd
    ssc_RPD  res 2.42 s_spd vdd
    ssc_RPH  res 1.22 s_sph vdd
    ssc_RPC0 res 19.12 s_spc0 vdd
    ssc_RPC1 res 9.58 s_spc1 vdd
    ssc_RPC2 res 4.8 s_spc2 vdd
    ssc_RPC3 res 2.42 s_spc3 vdd
    ssc_RPC4 res 1.22 s_spc4 vdd
    ssc_RPFA res 19.12 s_spfa vdd
    ssc_RPFB res 19.7 s_spfb vdd
  }}
  {n "sensing: reference and ratio mirror" {
    ssc_MNIN nfet_01v8 4 4 4 issc issc s_nsin
    ssc_MNR6 nfet_01v8 4 4 6 s_vpg issc s_nsr6
    ssc_MNR0 nfet_01v8 4 4 1 s_nr0 issc s_nsr0
    ssc_MSR0 nfet_01v8 0.42 0.15 1 s_vpg r0 s_nr0
    ssc_MNR1 nfet_01v8 4 4 2 s_nr1 issc s_nsr1
    ssc_MSR1 nfet_01v8 0.42 0.15 1 s_vpg r1 s_nr1
    ssc_MNCB nfet_01v8 4 4 1 s_vcas issc s_nscb
    ssc_MCVC nfet_01v8 5 5 1 vss s_vcas vss
  }}
  {p "sensing: binary PMOS mirror array, dummies at both ends" {
    DUMI     pfet_01v8 1.5 1 2 vdd vdd vdd
    ssc_MPC0 pfet_01v8 1.5 1 2 s_dc0 s_vpg s_spc0
    ssc_MPC1 pfet_01v8 1.5 1 4 s_dc1 s_vpg s_spc1
    ssc_MPC2 pfet_01v8 1.5 1 8 s_dc2 s_vpg s_spc2
    ssc_MPFA pfet_01v8 1.5 1 2 s_m s_vpg s_spfa
    ssc_MPFB pfet_01v8 1.5 1 2 s_fbc s_vpg s_spfb
    ssc_MPC3 pfet_01v8 1.5 1 16 s_dc3 s_vpg s_spc3
    ssc_MPD  pfet_01v8 1.5 1 16 s_vpg s_vpg s_spd
    ssc_MPC4 pfet_01v8 1.5 1 32 s_dc4 s_vpg s_spc4
    ssc_MPH  pfet_01v8 1.5 1 32 s_m s_vpg s_sph
    DUMJ     pfet_01v8 1.5 1 2 vdd vdd vdd
  }}
  {p "sensing: coarse steering switches and the cascode bias" {
    ssc_MSC0A pfet_01v8 0.42 0.15 1 s_m s_t5b s_dc0
    ssc_MSC0B pfet_01v8 0.42 0.15 1 vss t5 s_dc0
    ssc_MSC1A pfet_01v8 0.42 0.15 1 s_m s_t6b s_dc1
    ssc_MSC1B pfet_01v8 0.42 0.15 1 vss t6 s_dc1
    ssc_MSC2A pfet_01v8 0.42 0.15 1 s_m s_t7b s_dc2
    ssc_MSC2B pfet_01v8 0.42 0.15 1 vss t7 s_dc2
    ssc_MSC3A pfet_01v8 0.84 0.15 1 s_m s_t8b s_dc3
    ssc_MSC3B pfet_01v8 0.84 0.15 1 vss t8 s_dc3
    ssc_MSC4A pfet_01v8 1.68 0.15 1 s_m s_t9b s_dc4
    ssc_MSC4B pfet_01v8 1.68 0.15 1 vss t9 s_dc4
    ssc_MPFBC pfet_01v8_lvt 0.5 0.5 1 s_nfd s_vcas s_fbc
    ssc_MPCB  pfet_01v8_lvt 0.42 1 1 s_vcas s_vcas s_spcb
  }}
  {p "UP sources, common centroid 6 2 6 6 1 6 6 2 6" {
    DUMA    pfet_01v8 4 2 1 vdd vdd vdd
    cp_MPS6a pfet_01v8 4 2 1 c_pa6 c_vbp vdd
    cp_MPS2a pfet_01v8 4 2 1 c_pa2 c_vbp vdd
    cp_MPS6b pfet_01v8 4 2 1 c_pa6 c_vbp vdd
    cp_MPS6c pfet_01v8 4 2 1 c_pa6 c_vbp vdd
    cp_MPS1  pfet_01v8 4 2 1 c_pa1 c_vbp vdd
    cp_MPS6d pfet_01v8 4 2 1 c_pa6 c_vbp vdd
    cp_MPS6e pfet_01v8 4 2 1 c_pa6 c_vbp vdd
    cp_MPS2b pfet_01v8 4 2 1 c_pa2 c_vbp vdd
    cp_MPS6f pfet_01v8 4 2 1 c_pa6 c_vbp vdd
    DUMB    pfet_01v8 4 2 1 vdd vdd vdd
  }}
  {p "UP enable switches, same order" {
    DUMC    pfet_01v8 1 0.5 1 vdd vdd vdd
    cp_MPE6a pfet_01v8 1 0.5 1 c_pe6 c_enb c_pa6
    cp_MPE2a pfet_01v8 1 0.5 1 c_pe2 c_e1b c_pa2
    cp_MPE6b pfet_01v8 1 0.5 1 c_pe6 c_enb c_pa6
    cp_MPE6c pfet_01v8 1 0.5 1 c_pe6 c_enb c_pa6
    cp_MPE1  pfet_01v8 1 0.5 1 c_pe1 c_e0b c_pa1
    cp_MPE6d pfet_01v8 1 0.5 1 c_pe6 c_enb c_pa6
    cp_MPE6e pfet_01v8 1 0.5 1 c_pe6 c_enb c_pa6
    cp_MPE2b pfet_01v8 1 0.5 1 c_pe2 c_e1b c_pa2
    cp_MPE6f pfet_01v8 1 0.5 1 c_pe6 c_enb c_pa6
    DUMD    pfet_01v8 1 0.5 1 vdd vdd vdd
  }}
  {p "UP cascodes, same order" {
    cp_MPC6a pfet_01v8 4 0.5 1 c_ps c_vcp c_pe6
    cp_MPC2a pfet_01v8 4 0.5 1 c_ps c_vcp c_pe2
    cp_MPC6b pfet_01v8 4 0.5 1 c_ps c_vcp c_pe6
    cp_MPC6c pfet_01v8 4 0.5 1 c_ps c_vcp c_pe6
    cp_MPC1  pfet_01v8 4 0.5 1 c_ps c_vcp c_pe1
    cp_MPC6d pfet_01v8 4 0.5 1 c_ps c_vcp c_pe6
    cp_MPC6e pfet_01v8 4 0.5 1 c_ps c_vcp c_pe6
    cp_MPC2b pfet_01v8 4 0.5 1 c_ps c_vcp c_pe2
    cp_MPC6f pfet_01v8 4 0.5 1 c_ps c_vcp c_pe6
  }}
  {n "sensing: phase generator, NMOS" {
    ssc_MNGC1 nfet_01v8 0.6 0.15 1 s_chgb ck4 vss
    ssc_MNGC2 nfet_01v8 0.84 0.15 1 s_c2 s_chgb vss
    ssc_MNGC3 nfet_01v8 1.26 0.15 1 s_c3 s_c2 vss
    ssc_MNGC4 nfet_01v8 0.42 0.15 1 s_c4 s_c3 vss
    ssc_MNNDMP_0 nfet_01v8 0.84 0.15 1 s_dmpb s_chgb s_ndmp_s
    ssc_MNNDMP_1 nfet_01v8 0.84 0.15 1 s_ndmp_s s_c3 vss
    ssc_MNGK2 nfet_01v8 0.42 0.15 1 s_ck2b ck2 vss
    ssc_MNGSET nfet_01v8 0.42 0.15 1 s_setb set vss
    ssc_MNNOK_0 nfet_01v8 0.42 0.15 1 s_okb en s_nok_s
    ssc_MNNOK_1 nfet_01v8 0.42 0.15 1 s_nok_s s_setb vss
    ssc_MNRQ_0 nfet_01v8 0.42 0.15 1 s_q s_c4 vss
    ssc_MNRQ_1 nfet_01v8 0.42 0.15 1 s_q s_qb vss
    ssc_MNRQB_0 nfet_01v8 0.42 0.15 1 s_qb s_p2 vss
    ssc_MNRQB_1 nfet_01v8 0.42 0.15 1 s_qb s_q vss
    ssc_MNRQB_2 nfet_01v8 0.42 0.15 1 s_qb s_okb vss
    ssc_MNNP1_0 nfet_01v8 1.68 0.15 1 s_p1b s_c3 s_np1_s0
    ssc_MNNP1_1 nfet_01v8 1.68 0.15 1 s_np1_s0 s_ck2b s_np1_s1
    ssc_MNNP1_2 nfet_01v8 1.68 0.15 1 s_np1_s1 s_qb vss
    ssc_MNGB1 nfet_01v8 0.84 0.15 1 s_p1 s_p1b vss
    ssc_MNGX1 nfet_01v8 0.84 0.15 1 s_p1x s_p1 vss
    ssc_MNNP2_0 nfet_01v8 1.26 0.15 1 s_p2b ck2 s_np2_s0
    ssc_MNNP2_1 nfet_01v8 1.26 0.15 1 s_np2_s0 s_chgb s_np2_s1
    ssc_MNNP2_2 nfet_01v8 1.26 0.15 1 s_np2_s1 s_p1x vss
    ssc_MNGB2 nfet_01v8 0.84 0.15 1 s_p2 s_p2b vss
  }}
  {pd "sensing: phase generator, PMOS" {
    ssc_MPGC1 pfet_01v8 1.4 0.15 1 s_chgb ck4 vdd
    ssc_MPGC2 pfet_01v8 1.68 0.15 1 s_c2 s_chgb vdd
    ssc_MPGC3 pfet_01v8 2.52 0.15 1 s_c3 s_c2 vdd
    ssc_MPGC4 pfet_01v8 0.84 0.15 1 s_c4 s_c3 vdd
    ssc_MPNDMP_0 pfet_01v8 0.84 0.15 1 s_dmpb s_chgb vdd
    ssc_MPNDMP_1 pfet_01v8 0.84 0.15 1 s_dmpb s_c3 vdd
    ssc_MPGK2 pfet_01v8 0.84 0.15 1 s_ck2b ck2 vdd
    ssc_MPGSET pfet_01v8 0.84 0.15 1 s_setb set vdd
    ssc_MPNOK_0 pfet_01v8 0.42 0.15 1 s_okb en vdd
    ssc_MPNOK_1 pfet_01v8 0.42 0.15 1 s_okb s_setb vdd
    ssc_MPRQ_0 pfet_01v8 0.84 0.15 1 s_rq_s0 s_c4 vdd
    ssc_MPRQ_1 pfet_01v8 0.84 0.15 1 s_q s_qb s_rq_s0
    ssc_MPRQB_0 pfet_01v8 1.26 0.15 1 s_rqb_s0 s_p2 vdd
    ssc_MPRQB_1 pfet_01v8 1.26 0.15 1 s_rqb_s1 s_q s_rqb_s0
    ssc_MPRQB_2 pfet_01v8 1.26 0.15 1 s_qb s_okb s_rqb_s1
    ssc_MPNP1_0 pfet_01v8 1.26 0.15 1 s_p1b s_c3 vdd
    ssc_MPNP1_1 pfet_01v8 1.26 0.15 1 s_p1b s_ck2b vdd
    ssc_MPNP1_2 pfet_01v8 1.26 0.15 1 s_p1b s_qb vdd
    ssc_MPGB1 pfet_01v8 1.68 0.15 1 s_p1 s_p1b vdd
    ssc_MPGX1 pfet_01v8 1.68 0.15 1 s_p1x s_p1 vdd
    ssc_MPNP2_0 pfet_01v8 0.84 0.15 1 s_p2b ck2 vdd
    ssc_MPNP2_1 pfet_01v8 0.84 0.15 1 s_p2b s_chgb vdd
    ssc_MPNP2_2 pfet_01v8 0.84 0.15 1 s_p2b s_p1x vdd
    ssc_MPGB2 pfet_01v8 1.68 0.15 1 s_p2 s_p2b vdd
  }}
  {n "steering switches, NMOS: Cx's share (phi1) and empty (phi2) NMOS, the DN pair" {
    ssc_MT1N nfet_01v8_lvt 2 0.15 1 vc s_p1 s_x
    ssc_MT2N nfet_01v8 2 0.15 1 vss s_p2 s_x
    cp_MND    nfet_01v8 0.5 0.15 1 vc dn c_ns
    cp_MNDD   nfet_01v8 0.5 0.15 1 c_dump dnb c_ns
  }}
  {pd "steering switches, PMOS: Cx's share, charge and dump PMOS, the cascode, the UP pair (Cx above)" {
    ssc_MT1P pfet_01v8_lvt 4 0.35 1 vc s_p1b s_x
    ssc_MTCP pfet_01v8_lvt 2 0.35 1 s_x s_chgb s_s
    ssc_MDMP pfet_01v8_lvt 2 0.35 1 vss s_dmpb s_s
    ssc_MPCAS pfet_01v8_lvt 3 1 8 s_s s_vcas s_m
    cp_MPU   pfet_01v8_lvt 1 0.35 1 vc upb c_ps
    cp_MPUD  pfet_01v8_lvt 1 0.35 1 c_dump up c_ps
  }}
  {n "DN cascodes, same order" {
    cp_MNS6Ta nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne6
    cp_MNS2Ta nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne2
    cp_MNS6Tb nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne6
    cp_MNS6Tc nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne6
    cp_MNS1T  nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne1
    cp_MNS6Td nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne6
    cp_MNS6Te nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne6
    cp_MNS2Tb nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne2
    cp_MNS6Tf nfet_01v8_lvt 2 0.5 1 c_ns icp c_ne6
  }}
  {n "DN enable switches" {
    DUME    nfet_01v8 1 0.15 1 vss vss vss
    cp_MNE6a nfet_01v8 1 0.15 1 c_ne6 cp_en c_na6
    cp_MNE2a nfet_01v8 1 0.15 1 c_ne2 c_e1 c_na2
    cp_MNE6b nfet_01v8 1 0.15 1 c_ne6 cp_en c_na6
    cp_MNE6c nfet_01v8 1 0.15 1 c_ne6 cp_en c_na6
    cp_MNE1  nfet_01v8 1 0.15 1 c_ne1 c_e0 c_na1
    cp_MNE6d nfet_01v8 1 0.15 1 c_ne6 cp_en c_na6
    cp_MNE6e nfet_01v8 1 0.15 1 c_ne6 cp_en c_na6
    cp_MNE2b nfet_01v8 1 0.15 1 c_ne2 c_e1 c_na2
    cp_MNE6f nfet_01v8 1 0.15 1 c_ne6 cp_en c_na6
    DUMF    nfet_01v8 1 0.15 1 vss vss vss
  }}
  {n "DN sources" {
    DUMG    nfet_01v8 1 2 1 vss vss vss
    cp_MNS6Ba nfet_01v8 1 2 1 c_na6 icp vss
    cp_MNS2Ba nfet_01v8 1 2 1 c_na2 icp vss
    cp_MNS6Bb nfet_01v8 1 2 1 c_na6 icp vss
    cp_MNS6Bc nfet_01v8 1 2 1 c_na6 icp vss
    cp_MNS1B  nfet_01v8 1 2 1 c_na1 icp vss
    cp_MNS6Bd nfet_01v8 1 2 1 c_na6 icp vss
    cp_MNS6Be nfet_01v8 1 2 1 c_na6 icp vss
    cp_MNS2Bb nfet_01v8 1 2 1 c_na2 icp vss
    cp_MNS6Bf nfet_01v8 1 2 1 c_na6 icp vss
    DUMH    nfet_01v8 1 2 1 vss vss vss
  }}
  {n "dump buffer, NMOS" {
    cp_MOTN  nfet_01v8 1 2 10 c_otn icp vss
    cp_MON1  nfet_01v8_lvt 4 1 1 c_oan vc c_otn
    cp_MON2  nfet_01v8_lvt 4 1 1 c_dump c_dump c_otn
    cp_MOLP1 nfet_01v8 2 1 1 c_oap c_oap vss
    cp_MOLP2 nfet_01v8 2 1 1 c_dump c_oap vss
  }}
  {p "dump buffer, PMOS" {
    cp_MOTP  pfet_01v8 4 2 10 c_otp c_vbp vdd
    cp_MOP1  pfet_01v8_lvt 8 1 1 c_oap vc c_otp
    cp_MOP2  pfet_01v8_lvt 8 1 1 c_dump c_dump c_otp
    cp_MOLN1 pfet_01v8_lvt 2 1 1 c_oan c_oan vdd
    cp_MOLN2 pfet_01v8_lvt 2 1 1 c_dump c_oan vdd
  }}
  {n "pump bias, NMOS references" {
    cp_MNRB nfet_01v8 1 2 1 c_nrb icp vss
    cp_MNRE nfet_01v8 1 0.15 1 c_nre vdd c_nrb
    cp_MNRT nfet_01v8_lvt 2 0.5 1 icp icp c_nre
    cp_MNPB nfet_01v8 1 2 1 c_npb icp vss
    cp_MNPE nfet_01v8 1 0.15 1 c_npe vdd c_npb
    cp_MNPT nfet_01v8_lvt 2 0.5 1 c_vbp icp c_npe
    cp_MNCB nfet_01v8 1 2 1 c_ncb icp vss
    cp_MNCE nfet_01v8 1 0.15 1 c_nce vdd c_ncb
    cp_MNCT nfet_01v8_lvt 2 0.5 1 c_vcp icp c_nce
  }}
  {p "pump bias, PMOS reference" {
    cp_MPRS pfet_01v8 4 2 1 c_prm c_vbp vdd
    cp_MPRE pfet_01v8 1 0.5 1 c_pre vss c_prm
    cp_MPRC pfet_01v8 4 0.5 1 c_vbp c_vcp c_pre
    cp_MPCG pfet_01v8 0.42 4 1 c_vcp c_vcp vdd
  }}
  {n "pump logic" {
    cp_MNI0 nfet_01v8 0.42 0.15 1 c_enb cp_en vss
    cp_MNJ0 nfet_01v8 0.42 0.15 1 c_e0 c_e0b vss
    cp_MNB0 nfet_01v8 0.84 0.15 1 c_x0 r0 vss
    cp_MNA0 nfet_01v8 0.84 0.15 1 c_e0b cp_en c_x0
    cp_MNA1 nfet_01v8 0.84 0.15 1 c_e1b cp_en c_x1
    cp_MNB1 nfet_01v8 0.84 0.15 1 c_x1 r1 vss
    cp_MNJ1 nfet_01v8 0.42 0.15 1 c_e1 c_e1b vss
  }}
  {pd "pump logic" {
    cp_MPI0 pfet_01v8 0.84 0.15 1 c_enb cp_en vdd
    cp_MPJ0 pfet_01v8 0.84 0.15 1 c_e0 c_e0b vdd
    cp_MPB0 pfet_01v8 0.84 0.15 1 c_e0b r0 vdd
    cp_MPA0 pfet_01v8 0.84 0.15 1 c_e0b cp_en vdd
    cp_MPA1 pfet_01v8 0.84 0.15 1 c_e1b cp_en vdd
    cp_MPB1 pfet_01v8 0.84 0.15 1 c_e1b r1 vdd
    cp_MPJ1 pfet_01v8 0.84 0.15 1 c_e1 c_e1b vdd
  }}
}
# The MIM capacitors: NAME W TOP BOTTOM ROW (the kit model: C = 2 fF/um2 (W + 0.15)^2 at tt), each
# over the rows from the first row of the group named (by the start of its title) upwards.
set MIMS {
  cp_mim_CP 31.47 vc     vss {sensing: fine DAC diode}
  ssc_CX    4.24  s_x    vss {steering switches, NMOS}
  cp_CD     8     c_dump vss {dump buffer, NMOS}
}
set PORTS {up upb dn dnb cp_en ck4 ck2 r0 r1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 dsm en set vc icp issc vdd vss}

# ---------------------------------------------------------------- layout constants (um)
set ROWW  62.0   ;# the longest row, ring to ring
set GAP   0.27   ;# between guard rings (tap to tap)
set TP    0.52   ;# track pitch in a channel (via pads 0.36 tall, 0.14 apart)
set SP    0.52   ;# line pitch in the spine
set TW    0.2    ;# track width

# ---------------------------------------------------------------- place the rows
# Expand the groups into rows of placed devices: {well {inst ...}} with inst = name cell x y nets
# (x, y the cell origin). Long multi-finger devices are cut into parallel pieces that fit a row;
# fingers under 0.26 um of length are not shared (the generator would interleave their contacts).
proc pieces {model l nf} {
    global ROWW
    if {$model eq "res"} { return [list 1] }
    if {$l < 0.26} { return [lrepeat $nf 1] }
    set most [expr {max(1, int(($ROWW - 3.0) / ($l + 0.29)))}]
    set out {}
    while {$nf > 0} { set k [expr {min($nf, $most)}]; lappend out $k; incr nf -$k }
    return $out
}
set ROWS {}
foreach g $GROUPS {
    lassign $g well what devs
    set row {}
    set width 0.0
    set n 0
    while {$n < [llength $devs]} {
        set name [lindex $devs $n]
        if {[lindex $devs [expr {$n+1}]] eq "res"} {
            lassign [lrange $devs [expr {$n+1}] [expr {$n+4}]] model l a b
            set parts [list [list [mkres $l] [list $a $b]]]
            incr n 5
        } else {
            lassign [lrange $devs [expr {$n+1}] [expr {$n+7}]] model w l nf d gate s
            set parts {}
            foreach k [pieces $model $l $nf] { lappend parts [list [mkmos $model $w $l $k [expr {$well eq "pd"}]] [list $d $gate $s]] }
            incr n 8
        }
        foreach part $parts {
            lassign $part cell nets
            set li [lindex $CELL($cell) 3]
            set cw [expr {[lindex $li 2] - [lindex $li 0]}]
            if {$width > 0 && $width + $cw > $ROWW} { lappend ROWS [list $well $what $row]; set row {}; set width 0.0 }
            lappend row [list $name $cell $nets]
            set width [expr {$width + $cw + $GAP}]
        }
    }
    if {[llength $row]} { lappend ROWS [list $well $what $row] }
}
foreach {name w top bot at} $MIMS { set cell [mkmim $w] }

load cp_ssc
box values 0 0 0 0

# ---- pass 1: where everything goes. Per row: the devices' origins, their terminals {net x y}
# (x from the rows' left end X0, which the spine fixes later), the channel's track of each net.
set NINST 0
set y 1.0
set PLAN {}
array set SPAN {}
proc span {net yy} {
    global SPAN
    if {![info exists SPAN($net)]} { set SPAN($net) [list $yy $yy] }
    lassign $SPAN($net) y0 y1
    set SPAN($net) [list [expr {min($y0, $yy)}] [expr {max($y1, $yy)}]]
}
array set ROWBASE {}
# A row's devices: origins and terminals. dir 1: stubs go up (gate pads on top); -1: down.
proc rowdevs {insts x0 base dir} {
    global CELL GAP
    set x $x0
    set terms {}
    set placed {}
    set top $base
    foreach inst $insts {
        lassign $inst name cell nets
        lassign $CELL($cell) kind cb a li nf
        set ox [expr {$x - [lindex $li 0]}]
        set oy [expr {$base - [lindex $li 1]}]
        lappend placed [list $name $cell $ox $oy]
        set top [expr {max($top, $oy + [lindex $li 3])}]
        if {$kind eq "mos"} {
            lassign $a mx0 my0 mx1 my1
            lassign $nets d gate s
            set pitch [expr {($mx1 - $mx0 - 0.23) / $nf}]
            set cy [expr {$dir > 0 ? $oy + $my0 + 0.18 : $oy + $my1 - 0.18}]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend terms [list [expr {$k % 2 ? $d : $s}] [expr {$ox + $mx0 + 0.115 + $k * $pitch}] $cy col]
            }
            if {$dir > 0} {
                lappend terms [list $gate [expr {$ox + $mx0 + 0.115 - 0.5}] [expr {$oy + $my1 - 0.115}] gate [expr {$ox + $mx1 - 0.115}] [expr {$oy + $my1}]]
            } else {
                lappend terms [list $gate [expr {$ox + $mx0 + 0.115 - 0.5}] [expr {$oy + $my0 + 0.115}] gate [expr {$ox + $mx1 - 0.115}] [expr {$oy + $my0 + 0.23}]]
            }
        } else {
            lassign $a tx0 ty0 tx1 ty1 nx
            lassign $nets e1 e2
            if {$nx > 1} {
                set ey [expr {$oy + $ty0 + 0.2}]
                lappend terms [list $e1 [expr {$ox + $tx0 + 0.175}] [expr {$ey + 0.47}] resup $ey]
                lappend terms [list $e2 [expr {$ox + $tx1 - 0.175}] [expr {$ey + 0.47}] resup $ey]
            } else {
                set ex [expr {$ox + ($tx0 + $tx1) / 2.0}]
                lappend terms [list $e1 [expr {$ex - 0.75}] [expr {$oy + $ty0 + 0.2}] resleft $ex]
                set ey [expr {$oy + $ty1 - 0.2}]
                lappend terms [list $e2 $ex [expr {$ey + 0.47}] resup2 $ey]
            }
        }
        set x [expr {$x + [lindex $li 2] - [lindex $li 0] + $GAP}]
    }
    set out {}
    foreach t $terms { lappend out [list {*}[lrange [concat $t {{} {}}] 0 5] [expr {$dir > 0 ? "up" : "down"}]] }
    return [list $placed $out $top [expr {$x - $GAP}]]
}
# Track order of a channel: vc first (next to the devices), vss, the rest, vdd last; where an
# upward stub and a downward stub share an x, the upward one's track must lie lower.
proc trackorder {terms} {
    set nets {}
    foreach t $terms { lappend nets [lindex $t 0] }
    set nets [lsort -unique $nets]
    array set before {}
    foreach n $nets { set before($n) {} }
    foreach u $terms {
        if {[lindex $u 6] eq "down"} continue
        foreach d $terms {
            if {[lindex $d 6] ne "down"} continue
            if {[lindex $u 0] ne [lindex $d 0] && abs([lindex $u 1] - [lindex $d 1]) < 0.45} {
                lappend before([lindex $d 0]) [lindex $u 0]
            }
        }
    }
    set pref {}
    foreach first {vc vss} { if {$first in $nets} { lappend pref $first } }
    foreach n $nets { if {$n ni $pref && $n ne "vdd"} { lappend pref $n } }
    if {"vdd" in $nets} { lappend pref vdd }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set took 0
        foreach n $pref {
            if {$n in $order} continue
            set ok 1
            foreach m [lsort -unique $before($n)] { if {$m ni $order} { set ok 0; break } }
            if {$ok} { lappend order $n; set took 1; break }
        }
        if {!$took} { error "channel with crossing stubs that no track order separates: $pref" }
    }
    return $order
}
set i 0
while {$i < [llength $ROWS]} {
    lassign [lindex $ROWS $i] well what insts
    set rail [expr {$well eq "p" ? "vdd" : "vss"}]
    set base $y
    if {![info exists ROWBASE($what)]} { set ROWBASE($what) $base }
    lassign [rowdevs $insts 0.8 $base 1] placed terms top xend
    lappend terms [list $rail 0.0 [expr {$base + 0.67}] tap $base $xend up]
    set pplaced {}
    if {$well eq "p"} { set pplaced $placed }
    set pair [expr {$i + 1 < [llength $ROWS] && [lindex $ROWS [expr {$i + 1}] 0] eq "pd"}]
    if {$pair} {
        # the PMOS row of the same gates stands over this channel, its stubs going down into it
        lassign [lindex $ROWS [expr {$i + 1}]] pwell pwhat pinsts
        if {![info exists ROWBASE($pwhat)]} { set ROWBASE($pwhat) $base }
        lassign [rowdevs $pinsts 0.8 0.0 -1] pp pt ptop pxend
        # channel height first: tracks for every net of both rows
        set allnets {}
        foreach t [concat $terms $pt] { lappend allnets [lindex $t 0] }
        lappend allnets vdd
        set ntr [llength [lsort -unique $allnets]]
        set pbase [expr {$top + 0.9 + $TP * $ntr + 0.7}]
        lassign [rowdevs $pinsts 0.8 $pbase -1] pp pt ptop pxend
        set terms [concat $terms $pt]
        lappend terms [list vdd 0.0 [expr {$pbase - 0.6}] tapd $pbase $pxend down]
        set placed [concat $placed $pp]
        set pplaced $pp
        incr i 2
    } else {
        incr i
    }
    set order [trackorder $terms]
    set ty [expr {$top + 0.9}]
    set tracks {}
    foreach net $order { lappend tracks $net $ty; span $net $ty; set ty [expr {$ty + $TP}] }
    if {$pair} {
        lappend PLAN [list pair $base $ptop $xend $placed $terms $tracks $pplaced]
        set y [expr {$ptop + 1.6}]
    } else {
        lappend PLAN [list $well $base $top $xend $placed $terms $tracks $pplaced]
        set y [expr {$ty + 1.2}]
    }
}
set YTOP $y

# MIM places (y) and the spans of their nets' spine lines
set MIMAT {}
set ynext 0
foreach {name w top bot at} $MIMS {
    set cell [mkmim $w]
    lassign $CELL($cell) kind cb m4 m3
    set yb 3.0
    foreach k [array names ROWBASE] { if {[string match "${at}*" $k]} { set yb $ROWBASE($k) } }
    set yb [expr {max($yb, $ynext)}]
    set oy [expr {$yb - [lindex $m3 1]}]
    set by [expr {$yb + 0.5}]
    set ty [expr {$oy + ([lindex $m4 1] + [lindex $m4 3]) / 2.0}]
    span $bot $by; span $top $ty
    lappend MIMAT [list $name $cell $oy $by $ty $top $bot]
    set ynext [expr {$oy + [lindex $m3 3] + 1.6}]
}

# ---- the spine, at the left: vc between two vss lines, vss and vdd (full height), and the MIM
# nets x and dump (their plates' bars end there).
set SPINE {vss_sh0 vc vss_sh1 vss vdd}
foreach {name w top bot at} $MIMS { foreach net [list $top $bot] { if {$net ni $SPINE} { lappend SPINE $net } } }
array set SPX {}
set i 0
foreach net $SPINE { set SPX($net) [expr {0.5 + $SP * $i}]; incr i }
set X0 [expr {0.5 + $SP * [llength $SPINE] + 1.5}]   ;# the rows' left end (the body taps)

# ---- every other net that spans rows, and every port, gets a metal-3 line over the rows, near the
# middle of its terminals, dropping to its track in each channel by via2 and via1. A line keeps
# 0.45 um from every stub of the channels it drops into, 0.8 um from other lines, and 1.4 um off
# the MIM plates and their bars.
array set NROWS {}
array set TX {}
set r 0
foreach plan $PLAN {
    set seen {}
    foreach t [lindex $plan 5] {
        set net [lindex $t 0]
        lappend TX($net) [lindex $t 1]
        if {$net ni $seen} { lappend seen $net; incr NROWS($net) }
    }
    incr r
}
set need {}
foreach net $PORTS { if {$net ni $SPINE} { lappend need $net } }
foreach net [array names NROWS] { if {$NROWS($net) > 1 && $net ni $SPINE} { lappend need $net } }
set need [lsort -unique $need]
# keep-outs for metal 3 (x relative to X0): the MIM plates and their bars, with 1.4 um of margin
# (capm.2b: 1.2 um from a bottom plate to other metal 3)
set KEEP {}
foreach mim $MIMAT {
    lassign $mim name cell oy by ty top bot
    lassign $CELL($cell) kind cb m4 m3
    set h [expr {[lindex $m3 3] - [lindex $m3 1]}]
    set w3 [expr {[lindex $m3 2] - [lindex $m3 0]}]
    set yb [expr {$oy + [lindex $m3 1]}]
    lappend KEEP [list -100 [expr {$yb - 1.4}] [expr {3.0 + $w3 + 1.4}] [expr {$yb + $h + 1.4}]]
}
# stubs per channel: for each track y, the x of every terminal of that row
array set STUBS {}
foreach plan $PLAN {
    set xs {}
    foreach t [lindex $plan 5] { lappend xs [lindex $t 1] }
    foreach {net ty} [lindex $plan 6] { set STUBS($ty) $xs }
}
proc freex {net want y0 y1 tys} {
    global LINES KEEP STUBS ROWW
    set best {}
    for {set k 0} {$k < 200} {incr k} {
        foreach sgn {1 -1} {
            set x [expr {round(($want + $sgn * $k * 0.4) / 0.4) * 0.4}]
            if {$x < 0.4 || $x > $ROWW + 30.0} continue
            set ok 1
            foreach ln $LINES {
                lassign $ln lx ly0 ly1
                if {abs($lx - $x) < 0.8 && $ly0 < $y1 + 0.8 && $ly1 > $y0 - 0.8} { set ok 0; break }
            }
            if {!$ok} continue
            foreach kp $KEEP {
                lassign $kp kx0 ky0 kx1 ky1
                if {$x > $kx0 - 0.4 && $x < $kx1 + 0.4 && $y1 > $ky0 && $y0 < $ky1} { set ok 0; break }
            }
            if {!$ok} continue
            foreach ty $tys {
                foreach sx $STUBS($ty) { if {abs($sx - $x) < 0.45} { set ok 0; break } }
                if {!$ok} break
            }
            if {$ok} { return $x }
        }
    }
    error "no room for the metal-3 line of $net"
}
set LINES {}
array set LX {}
# the longest lines first
set order {}
foreach net $need {
    set tys {}
    foreach plan $PLAN { foreach {n ty} [lindex $plan 6] { if {$n eq $net} { lappend tys $ty } } }
    lassign $SPAN($net) y0 y1
    lappend order [list $net [expr {$y1 - $y0}] $tys]
}
foreach item [lsort -real -decreasing -index 1 $order] {
    lassign $item net len tys
    lassign $SPAN($net) y0 y1
    set xs [lsort -real $TX($net)]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set x [freex $net $want $y0 $y1 $tys]
    lappend LINES [list $x $y0 $y1]
    set LX($net) $x
}

# ---- pass 2: draw
foreach plan $PLAN {
    lassign $plan well base top xend placed terms tracks pplaced
    foreach pl $placed {
        lassign $pl name cell ox oy
        place $cell [expr {$X0 + $ox}] $oy
        identify ${name}_[incr NINST]
    }
    array set TY $tracks
    foreach t $terms {
        lassign $t net tx tyy kind e1 e2
        set tx [expr {$X0 + $tx}]
        switch $kind {
            col { v1 $tx $tyy }
            gate {
                # one metal-1 strap over the finger pads, out to the left of the first column
                P metal1 [expr {$tx - 0.13}] [expr {$e2 - 0.23}] [expr {$X0 + $e1}] $e2
                v1 $tx $tyy
            }
            resup {
                mc $tx $e1
                P metal1 [expr {$tx - 0.13}] [expr {$e1 - 0.145}] [expr {$tx + 0.13}] [expr {$e1 + 0.65}]
                v1 $tx $tyy
            }
            resleft {
                # a straight leg: the generator already puts mcons and metal 1 on both ends
                P metal1 [expr {$tx - 0.13}] [expr {$tyy - 0.145}] [expr {$X0 + $e1 + 0.13}] [expr {$tyy + 0.145}]
                v1 $tx $tyy
            }
            resup2 {
                P metal1 [expr {$tx - 0.13}] [expr {$e1 - 0.145}] [expr {$tx + 0.13}] [expr {$e1 + 0.65}]
                v1 $tx $tyy
            }
            tap {
                # the body: a local-interconnect bar along the ring bottoms, tapped at the left end
                P locali [expr {$tx - 0.2}] $e1 [expr {$X0 + $e2}] [expr {$e1 + 0.17}]
                mc $tx [expr {$e1 + 0.085}]
                P metal1 [expr {$tx - 0.13}] [expr {$e1 - 0.06}] [expr {$tx + 0.13}] [expr {$e1 + 0.85}]
                v1 $tx $tyy
            }
            tapd {
                P locali [expr {$tx - 0.2}] $e1 [expr {$X0 + $e2}] [expr {$e1 + 0.17}]
                mc $tx [expr {$e1 + 0.085}]
                P metal1 [expr {$tx - 0.13}] [expr {$e1 - 0.78}] [expr {$tx + 0.13}] [expr {$e1 + 0.23}]
                v1 $tx $tyy
            }
        }
        # the terminal's stub up to its track
        P metal2 [expr {$tx - 0.07}] $tyy [expr {$tx + 0.07}] $TY($net)
        v1 $tx $TY($net)
    }
    # one n-well over a PMOS row
    if {[llength $pplaced]} {
        set nx0 1e9; set ny0 1e9; set nx1 -1e9
        foreach pl $pplaced {
            lassign $pl name cell ox oy
            set cb [lindex $CELL($cell) 1]
            set nx0 [expr {min($nx0, $X0 + $ox + [lindex $cb 0])}]
            set ny0 [expr {min($ny0, $oy + [lindex $cb 1])}]
            set nx1 [expr {max($nx1, $X0 + $ox + [lindex $cb 2])}]
        }
        P nwell $nx0 $ny0 $nx1 [expr {$top + 0.4}]
    }
    # the tracks, from their leftmost terminal (or their spine line) to the rightmost
    foreach {net ty} $tracks {
        set xs {}
        foreach t $terms { if {[lindex $t 0] eq $net} { lappend xs [expr {$X0 + [lindex $t 1]}] } }
        if {[info exists SPX($net)]} { lappend xs $SPX($net); v1 $SPX($net) $ty }
        if {[info exists LX($net)]} {
            set lx [expr {$X0 + $LX($net)}]
            lappend xs $lx
            v2 $lx $ty
            v1 $lx $ty
        }
        set xs [lsort -real $xs]
        P metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$ty - $TW / 2}] [expr {[lindex $xs end] + 0.13}] [expr {$ty + $TW / 2}]
    }
    array unset TY
}

# ---- the MIM capacitors over the rows: each bottom plate (metal 3) to the vss line on a metal-3
# bar, each top plate (metal 4) to its net's line on a metal-4 bar.
foreach mim $MIMAT {
    lassign $mim name cell oy by ty top bot
    lassign $CELL($cell) kind cb m4 m3
    set ox [expr {$X0 + 3.0 - [lindex $m3 0]}]
    place $cell $ox $oy
    identify $name
    P metal3 [expr {$SPX($bot) - 0.25}] [expr {$by - 0.3}] [expr {$ox + [lindex $m3 0] + 0.5}] [expr {$by + 0.3}]
    v2 $SPX($bot) $by
    P metal4 [expr {$SPX($top) - 0.3}] [expr {$ty - 0.5}] [expr {$ox + [lindex $m4 0] + 1.0}] [expr {$ty + 0.5}]
    v3 $SPX($top) $ty
    v2 $SPX($top) $ty
}

# ---- the spine lines; the two vss lines beside vc tied to vss at the bottom and the top
set ybot 0.3
foreach net $SPINE {
    if {$net in {vss_sh0 vss_sh1 vss vdd}} {
        set ys [list $ybot $YTOP]
    } else {
        set ys $SPAN($net)
    }
    P metal2 [expr {$SPX($net) - 0.07}] [expr {[lindex $ys 0] - 0.18}] [expr {$SPX($net) + 0.07}] [expr {[lindex $ys end] + 0.18}]
}
foreach yy [list $ybot $YTOP] {
    P metal1 [expr {$SPX(vss_sh0) - 0.13}] [expr {$yy - 0.1}] [expr {$SPX(vss) + 0.13}] [expr {$yy + 0.1}]
    foreach net {vss_sh0 vss_sh1 vss} { v1 $SPX($net) $yy }
}
# ---- the metal-3 lines
foreach net [array names LX] {
    lassign $SPAN($net) y0 y1
    set x [expr {$X0 + $LX($net)}]
    P metal3 [expr {$x - 0.15}] [expr {$y0 - 0.25}] [expr {$x + 0.15}] [expr {$y1 + 0.25}]
}
# ports: labels on metal, at each port's lowest point (metal 2 in the spine, metal 3 on a line)
foreach net $PORTS {
    if {[info exists SPX($net)]} {
        set y0 [expr {$net in {vss vdd} ? $ybot + 0.4 : [lindex $SPAN($net) 0] - 0.18}]
        B [expr {$SPX($net) - 0.07}] $y0 [expr {$SPX($net) + 0.07}] [expr {$y0 + 0.14}]
        label $net n metal2
    } else {
        set x [expr {$X0 + $LX($net)}]
        set y0 [expr {[lindex $SPAN($net) 0] - 0.25}]
        B [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + 0.3}]
        label $net n metal3
    }
}

# ---------------------------------------------------------------- write
select top cell
puts "cp_ssc: [llength $ROWS] rows, [llength $SPINE] spine lines, [llength $LINES] metal-3 lines, box [bb [box values]] um"
save cp_ssc
gds write $ROOT/build/layout/cp_ssc.gds
quit -noprompt

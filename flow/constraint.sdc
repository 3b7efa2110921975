# friar_ctrl timing constraints (sky130hd Liberty units: ns, pF).
# Read by the OpenROAD flow at every step and by flow/sta.tcl on the routed block, one corner at a time.
# Instance names are the flat ones of the synthesised netlist (hierarchy joined by '.'), so every
# exception below names ports and leaf pins, never a module's pins.

# ---------------------------------------------------------------- clocks
# ref: the 31.25 MHz reference (ref_in). Both edges clock flops (bb, up, dn and the reference toggle
# are sampled on the falling edge), so the half-period paths are timed as such.
set ref_period  32.0
# ck16: oscillator / 16. 62.5 MHz in lock at 1 GHz, but the band search runs every band at vc = 0.85 V,
# and the ring's fastest point at ff (band 15, vc at the top of its window, 1841 MHz in
# doc/blocks/ring.md) gives 115 MHz: 8.7 ns. Timed against the slow Liberty as well, which is
# pessimistic (the ring at ss tops out at 1200 MHz, 13.3 ns).
set ck16_period 8.7
# pclk: the APB clock. The logic bench runs it at 50 MHz; the toggle synchronisers need at least
# 10 MHz (doc/blocks/logic.md). Constrained at 50 MHz.
set pclk_period 20.0

create_clock -name ref  -period $ref_period  [get_ports ref_clk]
create_clock -name ck16 -period $ck16_period [get_ports ck16]
create_clock -name pclk -period $pclk_period [get_ports pclk]

# Jitter and tree margin: 0.2 ns against setup, 0.05 ns against hold, on every clock.
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# On-chip variation: 5 % on every cell and net delay, early and late, at every corner.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------- port environment
# Every input is driven by a kit buffer's strength (the analog core's and the bus's drivers are
# about that size); every output drives 20 fF (a few gates of the analog core and its wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]
set_max_transition 1.0 [current_design]

# IO budgets: 30 % of the port's clock period is outside the block, at most; at least 0 (hold is
# checked with the outside adding nothing).
set io_pct 0.30

# APB: inputs from the bus master and read data back to it, on pclk (6 ns each side of 20 ns).
set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr}]
set_input_delay  -clock pclk -max [expr {$io_pct * $pclk_period}] $apb_in
set_input_delay  -clock pclk -min 0.0 $apb_in
set_output_delay -clock pclk -max [expr {$io_pct * $pclk_period}] $apb_out
set_output_delay -clock pclk -min 0.0 $apb_out

# The ports named here are the bus, the clocks and the asynchronous inputs; every other port is a
# reference-domain signal to or from the analog core (so a port added to the RTL is timed on the
# reference until it is named here).
proc friar_ports_except {ports names} {
  set out {}
  foreach p $ports {
    if {[get_full_name $p] ni $names} { lappend out $p }
  }
  return $out
}
set named_in [list ref_clk ck16 pclk rst_n up dn]
foreach p $apb_in { lappend named_in [get_full_name $p] }
set named_out {}
foreach p $apb_out { lappend named_out [get_full_name $p] }

# From the analog core: vc_hi, vc_lo (vcmon decides on the reference's rising edge and holds a whole
# period, 0.3-1.6 ns after the edge, doc/blocks/vcmon.md), bb (settles 0.46-1.02 ns after the later
# rising edge in lock, doc/blocks/bbpd.md; sampled at the falling edge) and any other core input.
# Budget 30 % of the reference period after the rising edge.
set ref_in [friar_ports_except [all_inputs] $named_in]
set_input_delay -clock ref -max [expr {$io_pct * $ref_period}] $ref_in
set_input_delay -clock ref -min 0.0 $ref_in

# To the analog core: every output is a reference-domain flop (through one gate for cp_en, pfd_rst,
# vc_set and lock); the core takes them as levels. 30 % of the reference period outside.
set core_out [friar_ports_except [all_outputs] $named_out]
set_output_delay -clock ref -max [expr {$io_pct * $ref_period}] $core_out
set_output_delay -clock ref -min 0.0 $core_out

# ---------------------------------------------------------------- crossings and asynchronous inputs
# Each crossing lands on the first flop of a synchroniser and keeps a bound: set_max_delay
# -ignore_clock_latency on the data path, and no hold check (the clocks have no phase relation, so a
# hold figure there means nothing). No clock groups and no full false paths, which would leave the
# paths unbounded. The bound is one period of the faster clock of the pair, so each bit arrives
# within one source or destination cycle:
#   ck16 -> ref   u_sgray (the Gray count: its 16 bits must land within one ck16 period of each
#                 other for a sample to read the count or its neighbour), u_slost (ref_lost)
#   ref  -> ck16  u_refmon.s1 (the two reference toggles: every edge seen within a ck16 period,
#                 inside the four-period watchdog)
#   pclk -> ref   u_sctl (control fields), u_erl, u_efs (their events: an event flips a pclk cycle
#                 after its data, so the data is settled first)
#   ref, ck16 -> pclk   u_sst (status), u_slk (lock, reference lost), u_e0.. (event toggles) and
#                 any other synchroniser of the RTL
# The first stages are found by name, as the RTL builds them: `meta` in friar_sync, `s1` in
# friar_evsync and refmon, clocked by the destination clock. flow/sta.tcl fails a run in which a
# crossing is left without a bound.
proc friar_sync_first_stages {clk} {
  set out {}
  foreach pin [all_registers -clock $clk -data_pins] {
    if {[regexp {^[A-Za-z0-9_]+\.(meta|s1)(\[[0-9]+\])?\$[A-Za-z0-9_]+/D$} [get_full_name $pin]]} {
      lappend out $pin
    }
  }
  return $out
}
set periods [dict create ref $ref_period ck16 $ck16_period pclk $pclk_period]
dict for {to_clk to_period} $periods {
  set first [friar_sync_first_stages $to_clk]
  dict for {from_clk from_period} $periods {
    if {$from_clk eq $to_clk || [llength $first] == 0} continue
    # only where the RTL has such a crossing (an exception that matches no path is not set)
    if {[llength [find_timing_paths -from [get_clocks $from_clk] -to $first -group_path_count 1]] == 0} continue
    # one period of the faster clock of the pair, data path only; no hold check across
    set_max_delay -ignore_clock_latency [expr {min($from_period, $to_period)}] \
      -from [get_clocks $from_clk] -to $first
    set_false_path -hold -from [get_clocks $from_clk] -to $first
  }
}

# ref -> pclk without a synchroniser: the frequency monitor's count (fmon -> u_regs.fcount). It is
# held for at least 16 reference periods after fmon's done, and the registers load it on the done
# event, which reaches pclk through u_e8 three pclk edges later. Bounded to one pclk period, it is
# settled two pclk edges before it is loaded.
set fcount_d [get_pins {u_regs.fcount*/D}]
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks ref] -to $fcount_d
set_false_path -hold -from [get_clocks ref] -to $fcount_d

# ck16 -> outputs: the watchdog's ref_lost overrides cp_en, pfd_rst, vc_set and lock through one
# gate while the reference is lost (R8), so those paths have no reference edge to be timed against.
# They are bounded by one ck16 period inside the block (R8 asks for 0.3 us), on top of the 30 % of
# the reference period that the output delay gives the outside (a bound to a port counts it).
set wd_out [get_ports {cp_en pfd_rst vc_set lock}]
set_max_delay -ignore_clock_latency [expr {$ck16_period + $io_pct * $ref_period}] \
  -from [get_clocks ck16] -to $wd_out
set_false_path -hold -from [get_clocks ck16] -to $wd_out

# rst_n, up, dn are asynchronous. They get an input delay of 0 on the reference so that every input
# has one (up rises with the reference's rising edge; its fall and dn come with the feedback edge,
# anywhere in the period; rst_n comes from the power-on reset); the bounds below replace the
# reference's timing on all their paths.
set async_in [get_ports {rst_n up dn}]
set_input_delay -clock ref 0.0 $async_in

# rst_n asserts asynchronously everywhere and is released through the three reset synchronisers
# (u_rr, u_rc, u_rp: rtl/friar_rstsync.sv), the only flops it reaches. Bounded to 5 ns; its release
# is resynchronised, so no hold or removal figure applies.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# up and dn are sampled on the reference's falling edge and again on its rising edge (a
# half-period synchroniser: bb_n/up_n/dn_n, then bb_f/up_f/dn_f), and up also clears the slip
# catcher (up_hold) asynchronously. Bounded to 5 ns, no hold.
set_max_delay 5.0 -from [get_ports {up dn}]
set_false_path -hold -from [get_ports {up dn}]

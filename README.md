# friar-clock

friar-clock is an integer-N clock generator IP for a system-on-chip, in SKY130: a 31.25 MHz crystal
reference in, 750, 875 or 1000 MHz out (N = 24, 28, 32), on 1.8 V ± 5 % from −40 to 125 °C. Its
loop filter is a single 2 pF MIM capacitor with no resistor; the loop is damped by a signal sensing
circuit, an inner switched-capacitor loop clocked by the oscillator divided by four, which charges a
small capacitor Cx with a current for two oscillator periods and shares it with the filter, so that a
rising frequency pulls the control voltage back. Every other block is plain: a tri-state NAND
phase-frequency detector, a cascoded current-steering pump, a three-stage current-starved ring with
a 4-bit band, TSPC and static dividers, a beta-multiplier bias, an output buffer into a clock-tree
load, a bang-bang flop for the phase-error monitor and two comparators watching the control voltage.
This release is the first transistor-level loop: every analog block is a first-cut xschem schematic,
and the whole loop locks at the typical corner in ngspice. The logic, the fitted model, the noise
budget, the spur bench and the layout come next (see the pending list below).

## Block diagram

```
            +-----+ up/dn  +-----------+  vc   +----------------------+  ck   +--------+   clk_out
 ref_in -+->| pfd |------->| cp  (en)  |---+-->| ring 3-stage, starved|--+--->| outbuf |---> 0.5 pF
         |  +-----+        +-----------+   |   | band[3:0] sw-cap     |  |    +--------+   (kit MIM)
         |   ^  ^ pfd_rst                  |   +----------------------+  |
         |   |  |   cp_mim 2 pF ========== + ===== Cx <- ssc <- ck4/ck2, issc x ratio x trim
         |   |  |   vcset (0.85 V) ======= + ===== vcmon (0.55 V, 1.15 V) -> vc_lo, vc_hi
         |   |  |                                                         |
         |   | fb   +--------+    +-------------+                         |
         |   +------| div678 |<---|  div4_tspc  |<------------------------+
         |          +--------+    +-------------+--> ck4, ck2 --> ssc phases
         |              |                 +--------> div4_mon --> ck16 (frequency monitor)
         +--> bbpd (ref vs fb, at the pfd inputs) --> bb (phase-error monitor)
 bias (beta multiplier, start-up) -> icp (pump), issc (sensing circuit)
```

`spice/pll_core.spice` joins the leaf cells (`xschem/*.sch`) into the loop that the benches use.

## Results

Every row of the specification's table. "Figure" is the value a bench printed; the run that made
it is named under the table. Only `signoff run` signs off: a row stands as met only where its bench
ran and printed its figure at that corner.

RESULTS_TABLE

## Commands

Two commands do everything on a fresh machine of this kind (they install the Python packages they
import and build the netlists and kit headers first):

    make lock    # the main job: the transistor loop at tt, its figures, docs/plots/lock_tt.png
    make test    # the tests: signoff run signoff/friar_clock.toml, every bench at every corner

`make test` is the project's sign-off. It needs the machine's `signoff` command (with ngspice,
xschem and the SKY130 kit under `$PDK_ROOT`), a tool the project does not ship. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list (`signoff/pending`), which CI prints. Other targets: `make netlists`,
`make blocks` (each block on its own bench at tt), `make plots`, `make equations` (the loop as
the architecture's equations), `make behavioural` (the clocked behavioural loop).

## Benches and their cost

BENCH_COST

## Files

- `xschem/` leaf cells (schematic and symbol each); `spice/pll_core.spice` the level above them;
  `spice/behav/` the ideal blocks of the behavioural loop.
- `benches/` the sign-off decks (`osc.sp`, `loop.sp`), each block's own bench (`*_tb.sp`), the
  equation check (`loop_eq.sp`, `loop_eq.py`) and the plot scripts.
- `signoff/` the configuration, the locked limits and the pending list.
- `docs/blocks/` one note per block (ports, circuit, figures against its budget, failures);
  `docs/failures.md` the design failures; `docs/review.md` the review findings and their status;
  `docs/plots/` tuning curves and the lock transient.
- `tools/kit_header.sh` writes the model headers for the block benches; `tools/schgen/` the scripts
  that wrote the first version of the schematics.

# Schematic writers

Each leaf cell's first xschem schematic and symbol (`xschem/*.sch`, `*.sym`) was written by one of
these scripts from a compact device list: every device placed on a grid, joined by net labels on
its terminals, with the reason for its size as text beside it. The committed `.sch` and `.sym`
files are the sources of the cells; the scripts are kept as their generators and as a record of the
device lists. Run from the project's root; each writes into `xschem/` (or the folder it is given).

| script | writes |
|---|---|
| `ring.py` | ring.sch (`python3 tools/schgen/ring.py xschem/ring.sch`); ring.sym has no script |
| `dividers.py` | div4_tspc, div678, div4_mon |
| `detectors.py` | pfd, bbpd |
| `cp.py`, `bias.py` (with `sch.py`) | cp, bias |
| `small_blocks.py` (with `small_sch.py`) | cp_mim, vcset, vcmon, outbuf |
| `ssc.py` | ssc |

After a script is run again, `make netlists` and the block's bench must be rerun; a schematic
edited by hand after its last generation is the source, and its script is brought up to date with it.

# hungflop

hungflop measures the metastability constants of library flip-flops and latches with ngspice: the resolution time constant tau and the window T_w. For each cell and corner it searches the balance point of the cell in one ngspice session per data edge, fits tau and T_w by two methods (counting unresolved offsets, and a histogram of resolution times), and writes a Liberty file that OpenSTA and Yosys read. The same Liberty carries clock-to-Q, transition, setup and hold tables and pin capacitances, every one from our own ngspice runs. The method and its figures are in `doc/method.rst`; the faults found in the design and their fixes are in `doc/design_review.rst`; test cases that miss and stay listed are in `doc/tests.rst`.

## Set-up on a fresh machine

The machine must have ngspice, Magic, OpenSTA (`sta`), Yosys, Rust and the kits under `$PDK_ROOT`, and the sign-off tool `signoff`. Two commands:

    cargo run --release -- run      # characterize the CI sample (the default), write build/lib/KIT/CORNER.lib
    cargo test --release                        # the tests; run after the first command, whose results some tests read

## Commands

| command | does |
|---|---|
| `hungflop run [--kit K] [--cell C] [--corner X] [--sample ci\|all] [--jobs N]` | characterize the chosen cells and corners (with nothing named, the CI sample), write `build/lib/KIT/CORNER.lib` and a report per cell in `build/results/`; a cell that misses a bound is left out and named |
| `hungflop prove [unseen\|setup] [--sample ci\|all]` | the accuracy proofs of the written model, from the cached runs; fails when a bound is missed |
| `hungflop extract [--out DIR]` | extract the sky130 cells from the kit's Magic views into `netlists/sky130/` |
| `hungflop deck --cell C --corner X` | print the rendered metastability search deck, to rerun by hand with `ngspice -b` |

Cells are listed in `config/cells.txt` and corners in `config/corners.toml`; a bad line stops the run before any simulation, naming the file and line. Results are cached in `build/cache/` under a hash of the deck, the netlist, every model file and ngspice's version.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs and never edits or wraps. Each kit has a configuration in `signoff/`; CI runs `signoff run signoff/ci-sky130.toml` whole on what it has just built. Only a last line of SIGNOFF PASS is signed off. What is not built or not met yet stands in `signoff/pending`, which CI prints; no release is cut while it holds a row.

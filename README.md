# hungflop

hungflop measures the metastability constants of library flip-flops and latches with ngspice: the resolution time constant tau and the window T_w. For each cell and corner it searches the balance point of the cell in one ngspice session per data edge, fits tau and T_w by two methods (counting unresolved offsets, and a histogram of resolution times), and writes a Liberty file that OpenSTA and Yosys read. The same Liberty carries clock-to-Q, transition, setup and hold tables and pin capacitances, every one from our own ngspice runs. The method and its figures are in `doc/method.rst`; the faults found in the design and their fixes are in `doc/design_review.rst`; test cases that miss and stay listed are in `doc/tests.rst`.

## Set-up on a fresh machine

The machine must have ngspice, Magic, OpenSTA (`sta`), Yosys, Rust and the kits under `$PDK_ROOT`, and the sign-off tool `signoff`. Two commands, in this order:

    cargo run --release -- run      # characterize the CI sample (the default), write build/lib/KIT/CORNER.lib
    cargo test --release            # the tests

The first command simulates for about 18 minutes on 2 cores (1102 s wall and 34.2 CPU minutes for `hungflop run --sample ci` in `.ci/run` on a clean clone of commit 1ab258b, 2026-12-21, run on 2 of the machine's cores); the whole of `.ci/run` took 2997 s and 93.2 CPU minutes there. Every session's records are cached, so a second run takes a second. The tests need the first command's results: on a clone where it has not run, each test that reads them fails at once and names it. They read copies of the results in temporary folders of their own and never write into `build/`; `tests/results_untouched.rs` runs the other test files again, all but the slow `bench_levels.rs`, and fails when they change a byte or a modification time there.

## What a run writes

| path | holds | units |
|---|---|---|
| `build/lib/KIT/CORNER.lib` | one library a kit and corner (`KIT-plain` for sky130's plain netlist): every listed cell of that kit whose results are present, from this run or an earlier one, in list order | the kit's own Liberty units (sky130: 1 ns, pF); `metastability_tau` and `metastability_window` in the library's time unit |
| `build/results/KIT/CORNER/CELL.txt` | the report of each flip-flop: tau and T_w by both methods, the fitted range, the tolerance check, the unseen offsets, points and seconds per accuracy level | ps; distances from the balance point in s; simulation cost in seconds of one core; each column head names its unit |
| `build/runs/KIT/CORNER/CELL/` | one folder an ngspice session: `deck.sp` to rerun with `ngspice -b`, `records.txt`, `ngspice.log` | seconds, volts |
| `build/plots/KIT/CORNER/CELL/` | `window.svg`, `histogram.svg`, `residuals.svg`: both methods' fits and residuals | ps |
| `build/mtbf/KIT/CORNER/CELL.txt` | the MTBF report of `hungflop mtbf` | s |
| `build/sta/KIT/CORNER/CELL/` | the mapped synchronizer, the Yosys and OpenSTA logs and the timing report of each setting | the library's units |
| `build/netlists/asap7/CELL.sp` | the asap7 cell and the subcircuits it calls, copied from the kit's netlist with its FinFETs rewritten for ngspice's OSDI BSIM-CMG device, by every command that renders an asap7 deck | |
| `build/cache/` | the parsed records of every session, under a hash of its deck, netlist (by file name and bytes, so a copy of the project elsewhere finds them), model files and ngspice version | |

A report begins so (from the run above):

    sky130_fd_sc_hd__dfxtp_1 at sky130 nominal (1.8 V, 25 C, tt), extracted netlist
      fitted range           259.75 to 627.99 ps
      method                 tau (ps)    T_w (ps)
      one, counting           67.0440      7.3037
      two, histogram          65.8036      7.4467

The run's last lines name the library it wrote and its cells, the cells of earlier runs it took from the cache, the listed cells that are not in it yet, with the reason, and the chosen cells that no bench takes yet. A cell that misses a bound is left out of the library, named with its error, and the run exits 1; so does a run that left a chosen cell out.

## Commands

| command | does |
|---|---|
| `hungflop run [--kit K] [--cell C] [--corner X] [--sample ci\|all] [--netlist extracted\|plain] [--jobs N] [--cached]` | characterize the chosen cells and corners (with nothing named, the CI sample), write a report per flip-flop and the library of each kit and corner touched; `--cached` simulates nothing and fails on a cell whose runs are not all cached. What runs today: sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__inv_1 of sky130, characterized at nominal, and sg13g2_dfrbp_1 and sg13g2_inv_1 of ihp-sg13g2 at nominal, outside CI; the latches sky130_fd_sc_hd__dlxtp_1 and sg13g2_dlhq_1 and asap7's DFFHQNx1_ASAP7_75t_R run at nominal and leave the library on their unseen offsets (`doc/method.rst`, Results), which holds INVx1_ASAP7_75t_R alone at asap7's nominal; the slow corners of sky130 are wired but not characterized yet, those of ihp-sg13g2 and asap7 not wired. A chosen cell that no bench takes is left out and named with its row of `signoff/pending`, and the run exits 1 after the others; a kit or corner not wired into the benches (the slow corners of ihp-sg13g2 and asap7, so also `--sample all`) is refused before any simulation, naming what is wired and the rows |
| `hungflop prove [unseen\|mtbf\|path\|setup] [--sample ci\|all]` | the accuracy proofs of the written model (doc/method.rst, Proofs); bare `prove` runs all four. Fails when a bound is missed or an input is missing, naming the input and the command that makes it. `unseen` reads tau and T_w from the written library `build/lib/KIT/CORNER.lib` and the cached runs of `hungflop run`; `mtbf` reads the same and simulates its grid of 242 offsets, cached afterwards; `path` reads the written library, which must hold the flip-flop and the kit's inverter, and simulates the mapped synchronizer (`designs/sync2_reset.v` for a flip-flop with a clear or preset, its reset held inactive), cached afterwards; `setup` reads sign-off's reference table `build/signoff/CONFIG/models/reference.CORNER.csv`, which `signoff run signoff/CONFIG.toml` writes, so after a plain `hungflop run` it fails until sign-off has run |
| `hungflop mtbf --clock F --data-rate D [--synchronizers N] --required T [selection]` | the MTBF report of each chosen flip-flop's or latch's synchronizer at each corner, from the written Liberty and OpenSTA's t (a latch's from its time-borrowing lines, each term printed with its lines); F as `1GHz`, D in data transitions per second, T as `10y`; exits 1 when a cell's worst corner misses T |
| `hungflop extract [--out DIR]` | extract the sky130 cells from the kit's Magic views into `netlists/sky130/` |
| `hungflop deck --cell C --corner X [--netlist extracted\|plain] [--edge rise\|fall]` | print the rendered metastability search deck of a flip-flop or latch, to rerun by hand with `ngspice -b` (a latch's takes its setup times from the cached runs of its setup tables); an ihp-sg13g2 deck needs the kit's `libs.tech/ngspice/.spiceinit` beside it, as `hungflop run` writes into each run folder; an asap7 deck loads the compiled BSIM-CMG model itself and includes the cell copies it writes under `build/netlists/asap7/` |

## Adding a cell

Cells are listed in `config/cells.txt`, one a line: `KIT CELL KIND [ci]`, with KIND one of `flop`, `latch` or `inverter` and `ci` marking the CI sample. Corners are tables in `config/corners.toml`. A bad line stops the run before any simulation, naming the file and line. A sky130 cell is simulated on its Magic extraction: after adding it, run `hungflop extract` and commit `netlists/sky130/CELL.spice`. With `--netlist plain` a sky130 cell runs on the kit's own SPICE netlist instead, for the study; its runs, reports and library go under `sky130-plain` in place of `sky130` and never replace the extracted ones. The other kits have only their own netlists. The benches built so far take a flip-flop with CLK, D and Q, with CLK, D and QN alone, or with CLK, D, an active-low clear RESET_B, Q and Q_N, a latch with D, GATE and Q, and an inverter with A and Y; a listed cell that no bench takes stays out of the library and is named, with its row of `signoff/pending` when a run chose it.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs and never edits or wraps. Each kit has a configuration in `signoff/`; CI runs `signoff run signoff/ci-sky130.toml` whole on what it has just built; `signoff/ci-ihp-sg13g2.toml` passes outside CI but is not run in CI yet, since that kit's sample costs more than its share of the budget, and `signoff/ci-asap7.toml`, with the tau-in-ns fault, is written but not run, since that kit's flop misses a proof and its sample costs more still (`signoff/pending`). Only a last line of SIGNOFF PASS is signed off. CI fails unless that last line is SIGNOFF PASS. The CI configuration plants two faults of the project's own, each a patch in `tests/faults/` that sign-off applies to a copy of the project: f_d halved in the MTBF code, which `hungflop prove mtbf` must fail, and one inverter of dfxtp_1's master loop at twice its channel length, whose library, characterized again, sign-off's rebuilt check must find changed. `.ci/run` prints the CPU minutes of each of its steps and of the whole run at its end; CI's budget is 100. What is not built or not met yet stands in `signoff/pending`, which CI prints; no release is cut while it holds a row.

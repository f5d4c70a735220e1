# READ FIRST: the common rules of your part (do not commit this file; delete it once read)

## Common rules for this piece of work

You are one of seven engineers working in parallel on rimtank, a 2.5 GHz integer-N clock synthesizer IP on SKY130 at 1.8 V (dual-path charge-pump loop around a tail-current-shaped NMOS LC oscillator, with a logic block that searches the band and trims the proportional gain). The repository's main checkout is /work/main; do not touch it. Read first: /work/shared/specification.md (the customer's words, binding), /work/shared/architecture.md (blocks, ports, loop, logic, model, budgets, run time), /work/shared/design-review.md (especially "Review of the first closed loop", findings L1 to L6), /work/shared/tool-notes.md (tool traps seen here), /work/shared/lock/signoff/rimtank.limits.toml (the limits), then in your worktree README.md, doc/failures.rst, signoff/rimtank.toml, signoff/pending and the files of your part.

Where you work
- Your own git worktree is /work/wt/NAME on branch NAME (named below), created from main with netlists built. Work and commit only there. Commit working states as you go, with plain English messages about the design (never mention an issue, a lead, a brief, a helper or a session). The other branches are osc, refs, pump, model, loop, noise, logic (worktrees /work/wt/<branch>); you may read them and `git merge <branch>` into yours when you need what they have committed. Do not write into another worktree.
- Build netlists with `make netlists`. Run one bench at one corner with `signoff sim signoff/rimtank.toml BENCH --corner tt -j 1 --out build/signoff/NAME-BENCH` (use `--samples 0` while designing a bench that has mismatch samples; `--at temp=-40 --at vdd=1.71` for a crossing). Never run `signoff run` on the whole configuration and never run .ci/run: that is done once at the end.
- The machine has 8 cores shared by seven engineers and the integrator: run at most ONE simulation at a time (one ngspice, one thread: `set num_threads=1`), unless your section says otherwise. Fixed seeds. Limits by count (iterations, cycles, points), never by seconds or wall-clock time-outs. End only processes that you started, by their id.
- Leaf schematics are today written by `python3 -m tools.cells.CELL` from tools/cells/CELL.py (tools/schematic.py is the writer; `make schematics` runs all); edit the description, regenerate the .sch, commit both (tests/test_schematics.py compares them byte for byte). Keep the short reason beside each device. A later piece of work redraws the sheets by hand; do not start that.
- Do NOT edit README.md, signoff/pending, doc/design_review.rst, signoff/rimtank.limits.toml, anything under /work/shared or /opt/signoff. Put the text you want in them into your final report instead. You may add [[bench]], [[spec]] (project rows) and [[fault]] entries to signoff/rimtank.toml, Makefile targets, and notes in doc/failures.rst under your block's section.
- New benches are plain ngspice decks (benches/NAME*.sp, or model/*.sp for the model) that a designer can open and run by hand with `ngspice -b`: a title line, the circuit and sources, a .control block that runs and writes what it measured. Python only writes a small include (the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST lines and .param values) into the run folder, runs the deck(s), reads the results and measures. Existing benches that build decks as Python strings may stay so for now; do not convert them unless your section asks.
- Python: rimtank/spice.py (run, read_wrdata, column, measures, signoff_env) and rimtank/measure.py already exist; reuse them rather than writing twins. `duplicates --change` (a command on PATH) lists code your change repeats; run it before your final commit and mend real twins.

Rules of the project (binding)
- The command `signoff` is the project's sign-off, installed and tested. Never write, wrap, copy, audit or test the checks that it makes, and never edit it. Where it is wrong or cannot serve the design, say so in your report with what was seen (it becomes a 'tool:' row), let the smallest own check stand in, and go on.
- No ideal source, switch, delay or amplifier stands in or between the IP's analog blocks; resistors and capacitors are the kit's where it has them; schematics are simulated with junction areas and estimated wire loads. Benches feed clocks and data through a real source impedance with real edges, load each block with its next stage, and reach both ends of the temperature range. No bench holds a bias, reference, supply-derived voltage or current at a fixed value where a cell of the design provides it (vb, Vp0, Vi0, the bias currents): it takes it from that cell at the corner.
- A measurement that the project writes is product code with short pytest tests in tests/: a signal with a known answer, tight enough to catch a factor of 2 or a swapped edge or sign; unequal values in both orders wherever it picks a worst; a missing or garbled input, which must fail. A test case that fails stays in as a listed miss (xfail with the reason), never swapped for one that passes. Test inputs written here go in tests/cases/.
- A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash or an undecided result is never a pass, a zero or a silent skip. A bench must exit non-zero when a simulation fails.
- No limit is eased, no gate weakened, and a design is never made weaker so that a fault gets caught. A planted bug is a patch in tests/faults/ that signoff applies to a copy, never a switch in the product; its first lines say that it is a deliberate test bug, and its comments claim nothing false.
- Put no m= on a subcircuit of your own (ngspice can drop it); repeat the instance. KLU breaks .noise (use the default solver for .noise). trnoise cannot be seeded. A failed .meas keeps its old value. OpenVAF is continuous-time only (no cross, timer, transition, idtmod, absdelay).
- Name no process or kit that isn't on this machine, in tests too; a test of a wrong kit name uses the made-up name nokit. Never compile with -march=native. read_slang is built into Yosys (no -m slang).
- Every figure you report names the run that made it (command, corner) and says whether it comes from the model, the schematic or an extracted layout. Random jitter and phase noise are estimates and say so. Say plainly what was run and what was not; never claim 'verified' or 'covered' unless done in full; never write that a person did what was done here.
- Each design failure met on the way gets a short note (cause, fix, the figure before and after with its corner) in doc/failures.rst.
- Everything in the project is in English (code, comments, names, docs, commit messages), whatever the language of a source; cite a foreign title in translation.
- Ask a registry only for packages that the project imports, never for another project's source or test data; what was refused is not asked for again by another name, route or site.
- Project files speak in the project's own terms: a limit is the specification's; cite documents by title and section, never by file name; no file mentions a lead, a brief, an issue or a review meeting.

Style (the specification's own paragraph, binding for code and documents)
Style. The code and documents should read as if a chip team had written them for its members. That is far looser than this brief or the plan. Reuse their facts and identifiers, and phrase things afresh. Much of the code can go without comments. Roughly three quarters of the comments are bare labels, two to five words long and without a period, naming the step or group below. Explain only what an experienced engineer would not expect, such as a hazard, a workaround, a timing exception or an unusual value, and do it in a plain sentence or two that gives the action and then the reason. Routine lines need no defence, and a comment should not refer the reader to this brief, the plan or the spec. A file does not begin by summarizing its ports, timing, options, steps or tests. New names use whole words (loop indices, symbols and standard abbreviations are fine), and steps are separated by blank lines. Documents are brief, in complete and natural sentences, with the usual headings. They begin with the design, not with an outline of what follows, and cover normal operation ahead of special cases. Ports, registers and results go in tables. Any number or rule that verification needs is given, once, and common knowledge in the field is omitted. Avoid stringing facts along with dashes, colons or semicolons. A colon may introduce a list, and an example, unit or signal name may go in parentheses. Write ordinary engineering English, in which the passive voice is normal, as are "must", "can", "will", "note that", "because" and "to avoid". Choose the customary term (testbench, PDK, asserted, is placed, contains). Use possessives, "never", "every", "own", "exactly" and the pattern "X, so Y" sparingly. Make up no author, company, date, review or experiment, and put in no deliberate typo, dead code or fake TODO. Requirements of the project or of a file format come first, for example naming conventions, written reasons, citations, caveats, a shebang or the title line of a SPICE deck. Style is not checked in CI. In this team comments are few and in lower case, and files have neither headers nor ruled lines. The documents are written as a reference manual.

Time and report
- Check `date`. Have your work committed on your branch by 01:40 UTC at the latest, with working intermediate commits before that; if time runs short, commit what works and say what doesn't. `make test` (pytest) must pass on your branch at each commit you call working.
- Your final message is your report (under about 70 lines): the files you added or changed, each command you ran with its corner and the figures it printed (and the view: schematic or model), what you did not run or could not make work, 'tool:' problems seen, and the exact text you propose for the README's results table, signoff/pending (rows to remove or add) and doc/design_review.rst.

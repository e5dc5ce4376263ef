# cestwopathhold

cestwopathhold is a double-sampled, two-path sample-and-hold for the error ADC of a digitally
controlled buck converter, built in IHP SG13G2 on the 3.3 V sg13_hv devices. Each path samples
onto one capacitor pair on its own phase and then holds on that same pair, flipped around one
shared telescopic OTA, so the gain needs no capacitor ratio and the OTA works in both phases.
It gives 40 MS/s from a 20 MHz clock in fast mode and 5 MS/s from a 2.5 MHz clock in slow
(telemetry) mode, where the speed pin cuts the OTA bias eightfold. The price of two paths is an
image at fs/2 - fin, which the design holds with one OTA, bottom-plate sampling on early phases
made by a balanced generator, and matched switch and capacitor arrays. The input switches are
bootstrapped in isolated p-wells that follow the input, so no device holds the boosted gate
against the substrate.

## 1 Block diagram

The signal flows from the inputs through the bootstrapped switches onto the sampling
capacitors, which the OTA holds in turn.

```
 vinp ──1k──┬─[bootstrap A+]──┐                      ┌──────────── voutp
            └─[bootstrap B+]──┤  sampler             │  ota          (1 pF)
 vinn ──1k──┬─[bootstrap A-]──┤  Cs A±, B± (1 pF)    ├─ telescopic ─ voutn
            └─[bootstrap B-]──┘  top-plate and hold  │  + cmfb       (1 pF)
 clk ──[clockgen]── p1 p1b p1e p2 p2b p2e ───────────┘
 ibias, speed ──[bias]── vbn vbnc vbpc vbp vcmi              vcm ── cmfb
```

The top cell, `spice/cestwopathhold.spice`, only connects six leaf cells, one a file under
`spice/`. Four of them are drawn, and every whole-circuit bench simulates their extracted
layouts; the bias and clock generator are simulated as schematics.

| Cell      | Function                                                                    | View in the benches |
|-----------|-----------------------------------------------------------------------------|---------------------|
| bootstrap | input switch with a boost capacitor precharged to vdd, four used            | extracted layout    |
| sampler   | sampling capacitors of both paths, top-plate switches and hold switches     | extracted layout    |
| ota       | fully differential telescopic cascode OTA with NMOS input                   | extracted layout    |
| cmfb      | switched-capacitor common-mode feedback, one bank refreshed in each phase   | extracted layout    |
| bias      | cascode bias from ibias, 8:1 speed mirror, vcmi and vbp replicas            | schematic           |
| clockgen  | clock receiver at the mean of clk and non-overlapping phases with early ones | schematic           |

The top cell has these ports, in this order.

| Port         | Direction | Function                                                     |
|--------------|-----------|--------------------------------------------------------------|
| vdd          | supply    | 2.7 to 3.6 V                                                 |
| vss          | ground    | substrate and analog ground                                  |
| vinp, vinn   | input     | 1.6 Vpp differential full scale, common mode at vcm          |
| voutp, voutn | output    | held sample, valid at the clk edge that ends each hold       |
| clk          | input     | 20 MHz fast or 2.5 MHz slow, 50 % duty, CMOS levels          |
| speed        | input     | static, high for 40 MS/s, low for 5 MS/s                     |
| ibias        | input     | 10 uA reference current into the pin                         |
| vcm          | input     | 1.40 V common-mode reference                                 |

## 2 Results

The figures below come from the whole sign-off run that `.ci/run` made on a clean clone of
commit b275b30 with an empty HOME, on 2026-12-20, which passed in 46 minutes of wall time on
8 cores. The whole-circuit configuration ended SIGNOFF OPEN, with every failed item on
`signoff/pending`, and both planted faults were caught; sampler, OTA, CMFB and the bootstrap's
stand-in ended SIGNOFF PASS, and the bootstrap ended SIGNOFF OPEN on its LVS item (section 3).
Every whole-circuit figure comes from the extracted core: the sampler, bootstrap, OTA and CMFB
are simulated from their extracted layouts, the bias and clock generator, which are not drawn,
from their schematics. The two model rows come from the model fitted on the extracted core
(section 4). The tables were written by `scripts/results.py` from that run's report folder, and
the datasheet (`doc/datasheet.rst`) gives the same run's figures as minimum, typical and maximum
over the corners.

The rows of the specification and the project's own rows are listed in the following table.
The tt column holds the worst value at tt, over its mismatch samples where the row has them.
image_fast and sfdr_fast_mismatch run four fixed-seed mismatch samples at each corner, and
noise_fast runs at 125 C at each corner's process and supply.

| Row | Limit | tt | Worst (where) | Status | Source |
|---|---|---|---|---|---|
| function_typical | <= 1 % | 0.0156 | 0.0156 (tt) | met | extracted core |
| function_corners | <= 1 % | 0.0156 | 0.02963 (ss_hot) | met | extracted core |
| sfdr_fast | >= 60 dBc | 82.61 | 78.61 (ff_cold) | met | extracted core |
| sfdr_slow | >= 60 dBc | 82.18 | 78.49 (ff_cold) | met | extracted core |
| image_fast | <= -50 dBc | -72.82 | -72.39 (ss_hot sample 1) | met | extracted core |
| settling_fast | <= 0.1 % | 0.002575 | 0.01628 (fs_hot) | met | extracted core |
| noise_fast | <= 350 uV | 248.9 | 278.4 (ff_cold temp=125) | met | extracted core, estimate, upper bound |
| pm_fast | >= 60 deg | 75.62 | 71.06 (ss_hot) | met | extracted core |
| pm_slow | >= 60 deg | 82.19 | 81.05 (ss_cold) | met | extracted core |
| pm_cm_fast | >= 45 deg | 94.88 | 93.79 (ss_cold) | met | extracted core |
| pm_cm_slow | >= 45 deg | 91.28 | 90.83 (ss_hot) | met | extracted core |
| startup | <= 3 us | 0.01225 | 0.01225 (tt) | met | extracted core, from vdd at 90 % of a 1 us ramp from 0 V, clock running |
| power_fast | <= 4 mW | 2.349 | 2.349 (tt) | met | extracted core |
| power_slow | <= 0.6 mW | 0.4412 | 0.4412 (tt) | met | extracted core |
| model_image | <= 3 dB | 0 | 0 (tt sample 1) | met | model against the extracted core |
| image_fast_stretch | <= -60 dBc | -72.82 | -72.39 (ss_hot sample 1) | stretch, met | extracted core |
| sfdr_fast_stretch | >= 66 dBc | 82.61 | 78.61 (ff_cold) | stretch, met | extracted core |
| sfdr_slow_stretch | >= 66 dBc | 82.18 | 78.49 (ff_cold) | stretch, met | extracted core |
| stress | <= 3.6 V | 3.433 | 3.673 (ff_cold) | pending | extracted core |
| forward_function | <= 0.3 V | 0.1569 | 0.2458 (ff_cold) | met | extracted core |
| forward_spectrum | <= 0.3 V | 0.1565 | 0.2309 (ff_cold) | met | extracted core |
| input_peak | <= 0.8 mA | 0.3823 | 0.5151 (ff_cold) | met | extracted core |
| sfdr_fast_mismatch | >= 60 dBc | 65.14 | 62.96 (ff_cold sample 2) | met | extracted core |
| path_skew | >= -2 and <= 2 ps | -7.091 | 7.958 (ss_hot) | pending | extracted core |
| startup_slow | <= 3 us | 1 | 1 (tt) | met | extracted core, from vdd at 90 % of a 1 us ramp from 0 V, clock running |
| full_scale | <= 1 % | 0.08474 | 0.09816 (fs_hot) | met | extracted core |
| model_image_typical | <= -50 dBc | -77.55 | -77.55 (tt) | met | model, fitted on the extracted core |

After a faster supply ramp the output takes longer to settle.

Gain error and offset, before trim, come from the function bench at each corner. They are
differential and referred to the input.

| Corner | Gain error (%) | Offset (mV) | Held error (%) |
|---|---|---|---|
| tt | -0.02147 | -0.009193 | 0.0156 |
| ss_hot | -0.04538 | -0.01512 | 0.02963 |
| ss_cold | -0.007844 | -0.02214 | 0.01056 |
| ff_cold | -0.03773 | 0.007181 | 0.02305 |
| fs_hot | -0.03733 | -0.01702 | 0.02705 |

The fast-mode spectrum at tt is shown below (`doc/spectrum_fast_tt.png`, drawn by
`scripts/plot.py` from the tt record of the same run).

![Fast-mode spectrum at tt](doc/spectrum_fast_tt.png)

Two rows need a designer's attention. The stress row is met at four corners but not at ff_cold
(3.67 V), where the supply is the 3.6 V limit itself and every switching node overshoots it a
little. The path skew stays between -7.1 ps and +8.0 ps against the project's +/-2 ps, which
puts the image near -78 dBc at the specification's input frequency. Both stand on
`signoff/pending` with three recorded attempts in `doc/design_notes.rst`.

The CPU time of each bench in that run is listed in the following table. Each figure is the
time from a run's start to its last log, with one ngspice run a core and eight at a time. The
whole `.ci/run` used 313 CPU minutes (user and system time of all its processes, read by
`/usr/bin/time`), over the 200 CPU minutes that a two-core machine could finish within the CI
limit, and the item stands on `signoff/pending`. The model benches and their fault add about 32
of those minutes. The same benches vary by up to a third from run to run on this machine (the
loop bench took 11.1, 13.4 and 14.8 minutes in three whole runs), and the last run before the
model was added used 257 CPU minutes.

| Bench | Runs | CPU minutes, all runs | Longest run (s) |
|---|---|---|---|
| bootstrap-standin: ron | 3 | 0.2 | 4 |
| bootstrap: ron | 3 | 0.3 | 6 |
| cestwopathhold: fault early_phase_pulldown | 2 | 3.4 | 104 |
| cestwopathhold: fault ota_inputs_swapped | 2 | 3.5 | 109 |
| cestwopathhold: function | 5 | 11.6 | 149 |
| cestwopathhold: loop | 5 | 14.8 | 189 |
| cestwopathhold: model | 3 | 26.0 | 524 |
| cestwopathhold: model_fit | 1 | 2.2 | 131 |
| cestwopathhold: noise | 5 | 7.9 | 97 |
| cestwopathhold: settling | 5 | 17.6 | 237 |
| cestwopathhold: spectrum_fast | 25 | 159.8 | 450 |
| cestwopathhold: spectrum_slow | 5 | 42.5 | 543 |
| cestwopathhold: startup | 5 | 17.4 | 229 |
| cestwopathhold: startup_slow | 5 | 9.5 | 124 |
| cmfb: cm | 3 | 2.6 | 55 |
| cmfb: fault cmfb_first_bank_phase | 1 | 0.0 | 1 |
| ota: ota_loop | 3 | 0.5 | 12 |
| sampler: match | 3 | 0.0 | 1 |
| all | 84 | 319.9 | |

## 3 Drawn cells

The four cells of the signal path are drawn, each by one KLayout script under `layout/`, and
each has a configuration of kind analog that checks DRC, LVS and its extraction and holds one
row on the cell alone at tt, ss_hot and ff_cold. The figures come from the same run.

| Cell      | Area (um^2) | Wiring (fF) | Row and limit (the project's own)              | tt     | ss_hot | ff_cold |
|-----------|-------------|-------------|------------------------------------------------|--------|--------|---------|
| sampler   | 18433       | 842         | path gain mismatch, at most 0.01 %             | 1.2e-5 | 1.1e-5 | 1.3e-5  |
| bootstrap | 1869        | 82          | on-resistance over 1.0 to 1.8 V, at most 300 Ohm | 72.1   | 129.0  | 50.1    |
| ota       | 9432        | 630         | hold-loop phase margin, at least 60 deg         | 73.5   | 71.0   | 73.3    |
| cmfb      | 1675        | 138         | output common-mode error, at most 25 mV         | 9.0    | 8.1    | 10.1    |

The sampler holds its sixteen unit capacitors in a common-centroid 4 x 4 array inside a ring of
dummy units, with the two paths' switches mirrored. The OTA's input pair and loads are
interleaved ABBA with dummies. The bootstrap sits in two isolated p-wells inside a vss guard
ring, and the CMFB's two banks are mirrored. signoff's LVS refuses the kit's isolation box in the
bootstrap's schematic, so that item stands on `signoff/pending` as a fault of the tool, and a
stand-in configuration whose schematic leaves out the two box lines matches the rest of the
cell (section 5). The drawn core is shown below (`doc/layout_core.png`, each cell to its own
scale).

![Drawn cells](doc/layout_core.png)

## 4 Model

`model/cestwopathhold_model.sv` is a real-number SystemVerilog model of both paths. For each
mode and path it holds a gain, an offset, a sampling instant after its clock edge, a static
third-order term, the share of the previous output left at the end of the hold (the shared
OTA's residue) and a droop rate over the hold window. A held sample is

```
target = offset + gain * (x + cubic * x^3),   x = vin(clock edge + shift)
vout   = target * (1 - droop * hold) + residue * (previous vout - target)
```

The model bench (`scripts/model_bench.py`, a command bench of the main configuration) runs one
ngspice session per mismatch sample at tt. Its first record drives a staircase of 40 shuffled
levels under a 0.25 V tone at 15 fs/128, and `scripts/fit.py` fits each path's parameters from
it by least squares. The session then runs the transistor spectrum record at -1 dBFS, so both
records see the same mismatch draws, and `scripts/model.py` runs the model in Icarus Verilog on
the fitted parameters for the same tone. The bench prints model_image_dbc,
transistor_image_dbc and image_gap_db, with the fitted parameters. A second command bench,
model_fit, runs the fit record alone with the model on it; the project's row on the model's own
image reads it, and so does the planted fault in the clock generator
(`tests/faults/early_phase_pulldown.patch`), which must move that image past -50 dBc.

`make model-test` runs the model's self-checking testbench, whose fifteen cases have answers
known in closed form (image of a skew and of a gain mismatch in both path orders, HD3 of the
cubic term, residue, droop and offset); it fails on any unknown output or short record, and
`make test` runs it. `make model-records` fits both modes at every corner
(`corners/model.toml`) and writes the long model records into `doc/records/`: 4096-point
spectra over input frequency, and the image against clock duty error and against path gain
mismatch, with the error at which the image reaches -50 and -60 dBc. A failed fit or record
is written there as a failed row. `scripts/plot.py` draws the datasheet's curves from those
files.

## 5 Set-up and use

Two commands set up and run everything on a fresh machine of this kind. The first runs the
main job, a fast-mode spectrum at the typical corner, and writes its plot to
`build/spectrum_fast_tt.png`. The second runs the tests: pytest on the measurement, fit and
model code, the model's testbench, then the whole sign-off run of every configuration, then the
list of open items.

```
make spectrum
make test
```

The project needs these tools.

| Tool       | Use                                                                            |
|------------|--------------------------------------------------------------------------------|
| signoff    | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on `signoff/pending`) |
| ngspice    | every bench, with the kit's OSDI models                                        |
| KLayout    | the layout scripts under `layout/`, with the kit's PCells                      |
| IHP SG13G2 | the process kit under `$PDK_ROOT`                                              |
| Python 3   | measurement, model fits, bench generation, finger merge and plots, with numpy, matplotlib and pytest (`requirements.txt`) |
| Icarus Verilog | the model's testbench and records (`iverilog -g2012`, `vvp`)               |
| make       | the two commands above                                                         |

The configurations under `signoff/` are run in turn by `make test`.

| Configuration      | Kind   | Judges                                                                   |
|--------------------|--------|--------------------------------------------------------------------------|
| cestwopathhold     | models | the locked rows of `signoff/cestwopathhold.limits.toml` and the project's own rows, on the whole circuit at five corners, and the model against the transistors, with two planted circuit faults |
| sampler            | analog | DRC, LVS, extraction and the path gain mismatch from the extracted capacitors |
| bootstrap          | analog | DRC, LVS, extraction and the switch's on-resistance over the input range |
| ota                | analog | DRC, LVS, extraction and the hold-loop phase margin of the OTA alone      |
| cmfb               | analog | DRC, LVS, extraction and the output common-mode error, with a planted layout fault |

A drawn cell is one KLayout script under `layout/` that places the kit's PCells, and
`make layout` writes its GDS into `build/gds/`. Magic writes every finger of a drawn transistor
as a device of its own, so the whole-circuit benches simulate `build/merged/CELL.spice`, which
`scripts/merge_fingers.py` makes from signoff's extraction by joining the fingers of each
schematic instance back into one device; every extracted capacitance and every separate
instance that the schematic draws for its mismatch is kept. signoff's LVS does not accept the
kit's isolation box in the bootstrap's schematic, so `make` also writes a stand-in configuration,
`build/standin/bootstrap.toml`, whose schematic leaves out the two box lines, and `make test`
runs it, so that Magic and netgen still match the rest of the drawn bootstrap in every run; the
merged netlist gets the box lines back with their junctions.

Every transient bench ramps vdd from zero and needs no operating point. The loop and noise
benches freeze the clock in a hold for 200 ns and pin the held capacitors, the phase nets and
the inner nodes of the bootstrap's clamp stack through a source and a 1 TH inductor before their
small-signal analyses, and both check the operating points of the plain, ac and noise analyses
against the settled hold.

The files `bench/probes.inc`, `bench/hold.inc`, `bench/hold_control.inc` and
`bench/loop_top.inc` are generated by `scripts/benchgen.py` from the cell netlists and must be
regenerated (`make generated`) after a cell changes; a test fails when they are stale.
`doc/layout_core.png` is drawn by `make pictures` (`scripts/layout_png.py` and
`scripts/plot.py`), and `doc/spectrum_fast_tt.png` by `scripts/plot.py spectrum` from a run's
tt record, as `make spectrum` draws `build/spectrum_fast_tt.png`. `make crossed` runs each
block's shortest bench at the crossed corners of `corners/crossed.toml`, a design check outside
sign-off.

# cestwopathhold

cestwopathhold is a double-sampled, two-path sample-and-hold for the error ADC of a digitally
controlled buck converter, built in IHP SG13G2 on the 3.3 V sg13_hv devices. Each path samples
onto one capacitor pair on its own phase and then holds on that same pair, flipped around one
shared telescopic OTA, so the gain needs no capacitor ratio and the OTA works in both phases.
It gives 40 MS/s from a 20 MHz clock in fast mode and 5 MS/s from a 2.5 MHz clock in slow
(telemetry) mode, where the speed pin cuts the OTA bias eightfold. The price of two paths is an
image at fs/2 - fin, which the design holds with one OTA, bottom-plate sampling on early phases
made by a balanced generator, and matched switch and capacitor arrays.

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
`spice/`.

| Cell      | Function                                                                    |
|-----------|-----------------------------------------------------------------------------|
| bootstrap | input switch with a boost capacitor precharged to vdd, four used            |
| sampler   | sampling capacitors of both paths, top-plate switches and hold switches     |
| ota       | fully differential telescopic cascode OTA with NMOS input                   |
| cmfb      | switched-capacitor common-mode feedback, one bank refreshed in each phase   |
| bias      | cascode bias from ibias, 8:1 speed mirror, vcmi and vbp replicas            |
| clockgen  | clock receiver at the mean of clk and non-overlapping phases with early ones |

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
commit c8479bb, with an empty HOME, on 2026-12-20 (38 minutes of wall time on 8 cores). Its
verdict was SIGNOFF OPEN: every item that failed stands on `signoff/pending`. Every figure comes
from the schematic with estimated wire loads. No cell is drawn yet and the model is not built,
so no figure comes from an extracted layout or from the model. The tables were written by
`scripts/results.py` from that run's report folder.

The rows of the specification and the project's own stress row are listed in the following
table. The tt column holds the worst value at tt, over its mismatch samples where the row has
them. image_fast runs four fixed-seed mismatch samples at each corner, and noise_fast runs at
125 C at each corner's process and supply.

| Row | Limit | tt | Worst (where) | Status | Source |
|---|---|---|---|---|---|
| function_typical | <= 1 % | 0.02732 | 0.02732 (tt) | met | schematic |
| function_corners | <= 1 % | 0.02732 | 0.04826 (ff_cold) | met | schematic |
| sfdr_fast | >= 60 dBc | 86.47 | 82.24 (ss_cold) | met | schematic |
| sfdr_slow | >= 60 dBc | 88.13 | 80.52 (ss_cold) | met | schematic |
| image_fast | <= -50 dBc | -72.21 | -72.21 (tt sample 4) | met | schematic |
| settling_fast | <= 0.1 % | 0.0003813 | 0.0004813 (ff_cold) | met | schematic |
| noise_fast | <= 350 uV | 155.9 | 162.9 (ss_hot temp=125) | met | schematic |
| pm_fast | >= 60 deg | 76.38 | 72.99 (ss_cold) | met | schematic |
| pm_slow | >= 60 deg | 82.54 | 81.43 (ss_cold) | met | schematic |
| pm_cm_fast | >= 45 deg | 97.9 | 96.55 (ss_cold) | met | schematic |
| pm_cm_slow | >= 45 deg | 92.31 | 91.67 (ss_hot) | met | schematic |
| startup | <= 3 us | 0.0125 | 0.0125 (tt) | met | schematic |
| power_fast | <= 4 mW | 2.292 | 2.292 (tt) | met | schematic |
| power_slow | <= 0.6 mW | 0.4341 | 0.4341 (tt) | met | schematic |
| model_image | <= 3 dB | | | pending, not measured | |
| image_fast_stretch | <= -60 dBc | -72.21 | -72.21 (tt sample 4) | stretch, met | schematic |
| sfdr_fast_stretch | >= 66 dBc | 86.47 | 82.24 (ss_cold) | stretch, met | schematic |
| sfdr_slow_stretch | >= 66 dBc | 88.13 | 80.52 (ss_cold) | stretch, met | schematic |
| stress | <= 3.6 V | 4.381 | 4.524 (ff_cold) | pending | schematic |

Gain error and offset, before trim, come from the function bench at each corner. They are
differential and referred to the input.

| Corner | Gain error (%) | Offset (mV) | Held error (%) |
|---|---|---|---|
| tt | -0.03013 | -0.05052 | 0.02732 |
| ss_hot | -0.04015 | -0.03651 | 0.02844 |
| ss_cold | 0.0184 | -0.05024 | 0.02267 |
| ff_cold | -0.08167 | -0.04138 | 0.04826 |
| fs_hot | -0.02972 | -0.05023 | 0.0277 |

The fast-mode spectrum at tt is shown below (`doc/spectrum_fast_tt.png`, drawn by
`scripts/plot.py` from the tt record of the same run).

![Fast-mode spectrum at tt](doc/spectrum_fast_tt.png)

Two results need a designer's attention. The stress row is not met: the boosted gate node sits
at the input plus about 0.88 vdd against the grounded substrate, so the gate-to-bulk voltage of
the bootstrap switch reaches 4.52 V at ff_cold, while gate, drain and source alone stay at or
below 3.76 V. In mismatch samples the paths hold different offsets, which puts a tone at fs/2:
over the twenty mismatch samples of spectrum_fast the SFDR fell to 56.8 dB, although no locked
row judges SFDR there (section 4 of the design review).

The CPU time of each bench in that run is listed in the following table. Each figure is the
time from a run's start to its last log, with one ngspice run a core.

| Bench | Runs | CPU minutes, all runs | Longest run (s) |
|---|---|---|---|
| function | 5 | 11.1 | 149 |
| loop | 5 | 25.3 | 329 |
| noise | 5 | 13.7 | 170 |
| settling | 5 | 23.0 | 315 |
| spectrum_fast | 25 | 142.7 | 398 |
| spectrum_slow | 5 | 27.1 | 361 |
| startup | 5 | 27.8 | 365 |
| all | 55 | 270.7 | |

## 3 Set-up and use

Two commands set up and run everything on a fresh machine of this kind. The first runs the
main job, a fast-mode spectrum at the typical corner, and writes its plot to
`build/spectrum_fast_tt.png`. The second runs the tests: pytest on the measurement code, then
the whole sign-off run, then the list of open items.

```
make spectrum
make test
```

The project needs these tools.

| Tool      | Use                                                                             |
|-----------|---------------------------------------------------------------------------------|
| signoff   | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on `signoff/pending`) |
| ngspice   | every bench, with the kit's OSDI models                                         |
| IHP SG13G2 | the process kit under `$PDK_ROOT`                                              |
| Python 3  | measurement, bench generation and plots, with numpy, matplotlib and pytest (`requirements.txt`) |
| make      | the two commands above                                                          |

`signoff/cestwopathhold.toml` is the configuration. It includes the locked limits in
`signoff/cestwopathhold.limits.toml`, lists the six leaf cells with their schematics, and runs
the benches of `bench/` at five corners. `signoff/pending` lists every row that is not met and
every part that is not built yet.

Every transient bench ramps vdd from zero in 100 ns and needs no operating point. The loop and
noise benches freeze the clock in a hold for 200 ns and pin the held capacitors and the phase
nets through a source and a 1 GH inductor before their small-signal analyses, which is the
frozen-hold fixture of the design review.

The files `bench/probes.inc`, `bench/hold.inc`, `bench/hold_control.inc` and
`bench/loop_top.inc` are generated by `scripts/benchgen.py` from the cell netlists and must be
regenerated (`make generated`) after a cell changes; a test fails when they are stale.

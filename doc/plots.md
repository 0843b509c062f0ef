# Datasheet plots

`make datasheet-plots PLOT_PYTHON=python-with-matplotlib` draws each plot below with tools/datasheet_plots.py from
its run under build/runs/plots/, making the run first when it is missing or older than what it simulates. Every
run is at the typical corner (tt: typical models, 1.8 V, 27 C, as the limits file gives it), one ngspice thread,
fixed seeds. "Schematic" means the leaf cells' xschem netlists; "extracted" means the integrator core is the
capacitance-only extraction of layout/integrator.tcl while the bias cell, phase generator and comparator stay
schematic; "model" means model/modulator_model.sv in Icarus. Each plot checks that what it computes agrees with
the figure its bench printed and fails when it does not.

| plot | what | source run | level |
|---|---|---|---|
| doc/sndr_level.png | SNDR in 19.53 kHz against input level, -80 to 0 dBFS in 5 dB steps and -3 dBFS, the 60 dB limit line | `signoff sim signoff/altcolsd.toml model --corner tt --out build/runs/plots/model -j 1` gives the model's parameters (its printed model_* lines); `tools/datasheet_plots.py sndr-sweep` runs the model bench's own model build at each level (1030 Hz sine, 2^18 cycles, 25 mV VDDA ripple, seed 1) into build/runs/plots/sndr_level/ and tools/sndr.py's SNDR | model, its parameters from block runs on the extracted integrator (ota_dc, settle, noise, psrr through tools/probe.py) |
| doc/spectrum.png | the bitstream's spectrum at -3 dBFS, Blackman-Harris, dBFS per bin against log frequency, band edge marked | the model bench's run above, its sine_ripple/bits.txt | model, as above |
| doc/settle.png | the integrator's full-scale step in a long phi2 (test A: VIN at 0.99 of the span, DAC at VMIN), its first 100 ns, the 0.1% band about the settled value and where a normal phi2 ends | `signoff sim signoff/altcolsd.toml settle --corner tt --out build/runs/plots/settle -j 1` (settle.dat) | extracted |
| doc/loop_gain.png | loop gain and phase of the drawn core's differential loop and of its CM loop, in phi1 and phi2 | `signoff sim signoff/altcolsd.toml stb --corner tt --out build/runs/plots/stb -j 1` (the command bench's stb/stb.dat) | extracted |
| doc/word_error.png | WORD - ideal against DC level, 64 levels, with and without the typical noise | `make sweep64 SWEEP64_DIR=build/runs/plots/sweep64` (tests/logic/tb_sweep.sv) | model (default, typical parameters) and the decimator RTL |
| doc/power.png | I(VDDA) and I(VDDA) + I(IBIAS) through power-down, wake-up and running; PD's fall, rst_int's fall and the first valid bit marked | `signoff sim signoff/altcolsd.toml wake --corner tt --out build/runs/plots/wake -j 1` (power.dat) | extracted |

The decks write their tables with wrdata after every printed figure (settle.dat, stb.dat, power.dat); the printed
figures of settle, stb and wake are the same, digit for digit, with and without those lines.

## What the curves show at tt (runs of 2026-12-21 on commit f6955b1 with the plot code as committed after it)

- SNDR: 70.3 dB at -3 dBFS (the model bench's sndr_db, which the sweep's -3 dBFS point repeats exactly), 58.4 dB
  at 0 dBFS (overload). Below about -55 dBFS the SNDR stays under 0 dB, and at -80 and -75 dBFS the bitstream is
  the same file, a plain 1010... pattern. This is the first-order loop itself, not the OTA's finite gain: a
  slow sine a few tens of microvolts high never shifts the mid-scale limit cycle by a whole step within its
  half period, and 0.52 mV rms of noise per sample does not break it either. The same model with an ideal
  integrator (A0 = A1 = 1e9) reads -6.8 dB at -60 dBFS and 22.2 dB at -40 dBFS, against -5.9 and 22.9 dB with
  the tt gain (model runs of tb_model.sv with only those parameters changed). The curve is not monotonic
  between -35 and -20 dBFS either (the first-order loop's idle tones). A pixel row is a DC level, and the DC
  word error (below) is the figure that serves a camera.
- word error: the two peaks of about 64 LSB sit at the levels 1/1024 below 1/2 and below 1 of the span, where the
  first-order pattern slips inside the window (design review R8); elsewhere within about +/-12 LSB.
- settling: test A settles to within 0.1% of 0.35 V of its settled value 33.5 ns after P2 rises (the bench's
  t_settle_a_ns); a normal phi2 ends at 47 ns.
- loops (the drawn core): the DM loop crosses 0 dB at 33.1 MHz in phi2, the CM loop at 12.4 MHz; the worse
  phase margins are 76.1 and 70.2 degrees; the OTA's gain 66.3 dB.
- supply: about 1.1 nA in power-down and 49.8 uA running (I(VDDA) + I(IBIAS), the last microsecond of the
  run); the first valid bit comes 1.32 us after PD falls.

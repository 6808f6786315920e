# Barsync

Barsync is a gated-oscillator clock and data recovery (CDR) IP for the clockless wake-up receiver of an environmental sensor chip. It recovers a 100 kb/s NRZ stream (Tb = 10 µs) from the first data edge, with no preamble. A three-stage current-starved ring oscillator runs at Tck ≈ Tb and is stopped and cleared by every data transition, so phase error cannot build up across an edge. A successive-approximation calibration at enable sets a 6-bit bias trim against a 4 MHz reference, so runs of equal bits are held that an untrimmed ring would lose. The IP is designed on IHP SG13G2 low-voltage MOS with cap_cmim capacitors, for 1.08 to 1.32 V and −40 to 85 °C.

## 1 Block diagram

```
                 iref (100 nA)                            clk_ref (4 MHz)
                      |                                          |
   enable --+--> [ bias_trim ] <-------- trim[5:0] -------- [ cal_logic ] --> done
            |        | vbp, vbn                           osc_en |   ^ osc_clk
            |        v                                           v   |
   din -----+--> [ delay_block ] --ddin--+----------------------------------> data
            |                            v                           |
            +------------------> [ edge_detector ] --gate--> [ ring_osc ] --> clk
```

The sources are arranged as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells cs_stage, sq_buf, edge_xnor, bias_trim (written by scripts/schematics/) |
| spice/ | hand-written assembly: ring_osc, delay_block, edge_detector, gated_core, cal_logic (d_cosim), barsync |
| rtl/ | cal_logic in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches cdr, cal, cal_data, drift, pdn and their fixtures |
| barsync/ | measurement code of the benches (Python) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, and test inputs in tests/cases/ |
| doc/ | design review and design notes |

## 2 Results

RESULTS_TABLE

## 3 Use

Two commands set up and test the IP on a fresh machine of this kind (IHP PDK in $PDK_ROOT, ngspice 45, xschem, Verilator and `signoff` installed):

```
bash .ci/run          # installs make, patch and pytest, builds from source, runs make test
make test             # pytest, then signoff run on each configuration in signoff/
```

The other targets are listed in the following table.

| Target | Action |
|---|---|
| make | netlists the leaf cells, builds the Verilator model for d_cosim and the bench stimuli |
| make typ | whole CDR at tt: enable, calibration and a 64-bit packet; prints trim code, period error and bit errors |
| make cal CORNER=ss VDD=1.08 T=-40 | calibration alone at one corner (tt, ss, ff) and condition inside 1.08 to 1.32 V and −40 to 85 °C |
| make schematics | rewrites the xschem schematics from their generators |
| make test | pytest and sign-off |

## 4 Sign-off

The project needs the `signoff` command of this machine. It runs the benches at the corners of signoff/barsync.limits.toml, a copy of the locked limits, and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which CI prints, so the IP is not signed off while a row stands there.

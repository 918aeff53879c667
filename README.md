# lugsail-ring

lugsail-ring is a 2.45 GHz three-stage fully differential CML ring VCO on
SKY130 (1.8 V devices), hard IP for a single-chip Doppler motion sensor
transmitting in the 2.400 to 2.4835 GHz band. Its point is supply pushing: the
delay cells are source-coupled pairs on cascoded tail currents with resistive
loads (res_high_po in parallel with a triode pfet), and the loads' conductance
is set by a VDD-referenced bias VP, so neither the swing nor the delay follows
VDD. A control voltage (0.4 to 1.2 V) from a PLL loop filter tunes it, a
static 3-bit band code centres it once per part at 27 C, and a CML-to-CMOS
buffer drives the transmitter's driver stage rail to rail.

This is the schematic landing: every block exists as transistors and the
whole IP runs at every corner. The core is not drawn yet, and the behavioural
model does not exist yet; both stand in `signoff/pending`.

## Block diagram

```
 IREF ─►[tailbias]══NB,NC═══════════════════════╗
 EN ──►    │ IOFS                               ║
           ▼                                    ║
 VCTRL ─►[vtoi]══VP (triode-load gates)══╗      ║
                                         ▼      ▼
            ┌────────────── ring_core ─────────────────────┐
            │ ┌─────────┐  ┌─────────┐  ┌─────────┐        │
            │ │delay 1  │─►│delay 2  │─►│delay 3  │──┬──►──┼── X3P/X3N ─►[outbuf]─► OUTP, OUTN
            │ └────▲────┘  └─────────┘  └─────────┘  │     │          CML pair + CML-to-CMOS
            │      └────────── (crossed) ────────────┘     │
            │  band_bank on all 6 nodes ◄── B2 B1 B0       │
            └──────────────────────────────────────────────┘
```

Ports of `lugsail_ring` (`circuit/lugsail_ring.spice`): VDD VSS VCTRL IREF EN
B2 B1 B0 OUTP OUTN. VDD 1.62 to 1.98 V, junction -40 to 85 C; IREF sinks
20 uA; EN low turns every branch off and holds OUTP = OUTN = 0; code 0 is the
fastest band. One block a file in `circuit/`: `tailbias`, `vtoi`,
`delay_cell`, `band_bank`, `ring_core`, `outbuf`.

## Results

RESULTS_TABLE

## Sign-off

The project is signed off by `signoff`, the sign-off tool installed on this
machine (`signoff help`); the project needs it and does not write, wrap or
test what it checks. `signoff run signoff/lugsail_ring.toml` runs every bench
at the three corners of the locked limits (tt 1.80 V 27 C; ss 1.62 V -40 C,
res and cap high; ff 1.98 V 85 C, res and cap low), the mismatch samples and
the planted fault. Its last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that all that fails is listed in
`signoff/pending`, the only list of what is unmet, which CI prints.

## Commands

- `make`: installs the Python packages the benches import, then runs the main
  job, the VCO at typical: the band trim and the control for 2.450 GHz
  (`carrier`), the frequency range (`tuning`) and the supply current
  (`startup`), each through `signoff sim ... --corner tt`.
- `make test`: the measurement and trim tests (pytest), then `signoff run` on
  each configuration in `signoff/`, then the pending list.
- `make tables`: remakes the sizing tables in `sizing/` from ngspice sweeps of
  the kit's devices.
- `.ci/run`: installs what it uses and calls `make test`.

Tools of the machine, not installed by the project: `signoff`, ngspice-45
with libngspice, and the SKY130 kit at `$PDK_ROOT/sky130A`.

## The band trim (product rule)

At 27 C and 1.8 V, for the part's process, choose the band code with the
largest min(2380 MHz / f(0.4 V), f(1.2 V) / 2500 MHz), then hold it at every
supply and temperature. The codes are monotonic, so the search
(`tools/trim.py`) probes at most 4 codes, 8 transients.

## Frequency plan, measured

PLAN

## Timing

TIMING

## What is not here yet

- The drawn core (`layout/ring_core.py`), its own configuration
  `signoff/ring_core.toml` and the extracted core in the benches; the rows
  marked "(extracted)" are judged on the schematic until then.
- The behavioural model (`model/lugsail_ring.va`), its bench and the
  `model_agreement` row; the model's planted fault; the layout's planted fault.
- Logic: none is needed (EN and B2..B0 drive transistor switches directly; the
  trim is a bench procedure), so no logic configuration, reset test or
  OpenROAD flow applies.

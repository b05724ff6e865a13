# TIA Verilog-A model

`veriloga/tia.va` is a behavioural model of the `tia` cell for system simulation. It has the cell's six
ports and is compiled by OpenVAF into `build/osdi/tia.osdi` (`make osdi`). The model is a model: the
signed-off block is the netlist and its layout.

## Ports

| port | use in the model |
|---|---|
| VDD | supply; the model draws the operating supply current and passes ripple to OUT as the circuit does |
| VSS | ground |
| VREF | the op-amp's non-inverting input and the bottom of CIN |
| IN | the inverting input, with Rf, Cf and CIN on it |
| OUT | the op-amp's output, held within its swing |
| FB | the far end of Rf and Cf; tied to OUT in use |

Rf and Cf sit between FB and IN, and CIN between IN and VREF, exactly where the netlist has them. The loop
bench's probe between OUT and FB therefore measures the same loop on the model as on the circuit, with
any electrode.

## Structure

The op-amp is a small-signal macromodel of the two-stage Miller circuit around its operating point:

- the input pair as two transconductors into a tail node with its output conductance and capacitance, with
  the pair's gate capacitances and the drain and source charge that follows the gate (`xdg1`, `xsg1`);
- the PMOS mirror as a diode node and a copying transconductor, each conductance and capacitance returned
  to the rail that the device returns it to, which sets the path from VDD to OUT;
- the second stage and its sink, with Cc and the nulling resistor RZ from the first stage's output to OUT;
- an offset and an input-referred noise source in series with VREF, white plus flicker (`en_white`,
  `en_flicker`; their ratio is the flicker corner), and an input current noise `in_white`, which is zero
  for the MOS pair;
- the supply current at the operating point and its slope with VDD, and a soft clamp that holds OUT
  between the sink's and the second stage's saturation voltages.

The DC gain, the two poles and the zero follow from these elements. The generator writes their usual
two-stage estimates, with the bench's 1 pF on OUT, into each corner's comment line in
`veriloga/tia_params.va`. At tt they are 61.9 dB, 32.6 kHz and 16.9 MHz, with a GBW of 40.3 MHz and an
output resistance of 296 kOhm; RZ moves the zero into the left half-plane at 3.37 MHz. The mirror adds a
pole-zero doublet near 9 MHz, which the model keeps together with the pair's drain charge, because the
phase margin at a 4 MHz crossover is sensitive to both.

## Parameters

`anthill-sizer model` writes `veriloga/tia_params.va` from `designs/tia/sized.yaml`. It looks up every
device of the sized file in the gm/ID tables at the sized file's operating point, at tt, ss, ff and ss_bcs,
and fails when the looked-up drain currents miss the sized file's by more than 0.2%. The noise densities are
the op-amp's output noise at 100 kHz referred to its input through the sizer's own small-signal network.
Rf, Cf, CIN, Cc and RZ are the passives table's values at each corner. `make model` writes a fresh copy to
`build/rebuilt/veriloga/tia_params.va`, and signoff's rebuilt check holds the committed file equal to it.
`make designs` rewrites the committed file.

The model parameter `corner` picks the set: 0 tt, 1 ss, 2 ff, 3 ss_bcs. It is used as follows:

    .model tia_tt tia_model corner=0
    .subckt tia VDD VSS VREF IN OUT FB
    n1 VDD VSS VREF IN OUT FB tia_tt
    .ends

The `osdi build/osdi/tia.osdi` line goes into the `.spiceinit` beside the deck, and the deck must set the
corner's temperature, which the model reads for the thermal noise of Rf.

## Against the transistor level

`tests/test_model.py` runs the project's dc, ac, noise, loop and psr benches unchanged on the model and on
`netlist/tia.spice` with the kit's corner sections, at each corner's own VDD and temperature, one thread a
run. The table is printed by `pytest -m built tests/test_model.py -s`; stray is the relative error, or the
difference for the phase margin and the ripple.

| corner | figure | model | schematic | stray | limit |
|---|---|---|---|---|---|
| tt | Zt at 10 kHz (kOhm) | 99.68 | 99.68 | 0.00% | 2% |
| tt | bandwidth (MHz) | 2.354 | 2.345 | 0.38% | 10% |
| tt | input noise at 100 kHz (pA/rtHz) | 0.6334 | 0.6364 | 0.47% | 10% |
| tt | supply current (uA) | 29.02 | 29.04 | 0.06% | 5% |
| tt | phase margin (deg) | 79.97 | 80.6 | 0.63 | 5 |
| tt | ripple at 100 kHz (dB) | −46.66 | −45.73 | 0.93 | 3 |
| ss | Zt at 10 kHz (kOhm) | 111.7 | 111.7 | 0.00% | 2% |
| ss | bandwidth (MHz) | 1.849 | 1.842 | 0.38% | 10% |
| ss | input noise at 100 kHz (pA/rtHz) | 0.7526 | 0.7575 | 0.64% | 10% |
| ss | supply current (uA) | 33.64 | 33.67 | 0.09% | 5% |
| ss | phase margin (deg) | 83.37 | 84.03 | 0.67 | 5 |
| ss | ripple at 100 kHz (dB) | −42.82 | −42.16 | 0.65 | 3 |
| ff | Zt at 10 kHz (kOhm) | 88.95 | 88.95 | 0.00% | 2% |
| ff | bandwidth (MHz) | 3.026 | 3.015 | 0.39% | 10% |
| ff | input noise at 100 kHz (pA/rtHz) | 0.5454 | 0.5476 | 0.40% | 10% |
| ff | supply current (uA) | 27.77 | 27.81 | 0.16% | 5% |
| ff | phase margin (deg) | 76 | 76.53 | 0.53 | 5 |
| ff | ripple at 100 kHz (dB) | −51.77 | −50.44 | 1.33 | 3 |

The supply current is at each corner's own VDD, 1.08 V at ss and 1.32 V at ff, so it differs from the
supply-current row, which holds VDD at 1.2 V.

The same test applies `tests/faults/half_gbw_model.patch` to a copy of the model, which halves the pair's
gm and with it the GBW, and holds that the copy fails. It misses the phase margin by 10.8° to 13.0° and
the ripple by 7.0 to 7.7 dB at every corner, and the bandwidth by 10.2% at ss.

The model leaves out the schematic's wiring and the layout's extraction, and the bias network, whose
noise and supply coupling it folds into the op-amp's figures. It holds only near the operating point:
large steps, slewing and power-up are not modelled.

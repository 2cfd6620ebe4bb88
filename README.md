# joist

joist is a quarter-cycle all-digital delay-locked loop for the DQS read strobe of a DDR2/DDR3 memory controller, built at transistor level in SKY130 (1.8 V ± 5 %, -40 to 125 C). It takes a 250 to 400 MHz reference (500 to 800 MT/s). A master delay line of four identical cells is locked to one reference period by an 8-bit successive-approximation search, which then becomes an up/down counter that steps only when two decisions agree. A fifth, matched cell on the same code delays the strobe by T/4. Both strobe edges are turned into rising pulses before that cell and merged, and a toggle after it rebuilds the square wave, so the cell's own rise and fall skew never reaches the output duty cycle.

## 1. Block diagram

The analog blocks are transistor schematics. The logic, in double boxes, is SystemVerilog that runs inside ngspice through d_cosim with Verilator.

```
 ref ──┬──────────────► detector ──launch──► master_line (4 × dcdl_cell) ──┐
       │                  ▲   │ decision                                   │ line_out
       │                  └───┼────────────────────────────────────────────┘
       └─► tspc_div8 ─ref8─┐  ▼
                         ╔═╧═════════════════╗  code[7:0] ──────────────► master_line
 phyupd_req ◄────────────╣ joist_ctrl        ║  slave_code[7:0] ───────┐
 phyupd_ack ────────────►║ ref/8 domain      ║                         ▼
                         ╚═╤═════════════════╝     dqs_in ─► rx ─► dcc_pulse ─► dcdl_cell ─► dcc_toggle ─► strobe_buffer ─► dqs_out
 bus_clk ─►╔══════════════╗│ freeze, relock,                 vref ─┘    ▲ dqs_gate           (slave)       ▲ dqs_gate        (100 fF)
           ║ joist_regs   ╠┘ override, readback
           ╚══════════════╝
```

The blocks are listed in the next table with the file that holds each one.

| Block | Form | File |
|---|---|---|
| rx | xschem leaf | xschem/rx.sch |
| dcc_pulse, dcc_toggle, strobe_buffer | xschem leaves | xschem/dcc_pulse.sch, xschem/dcc_toggle.sch, xschem/strobe_buffer.sch |
| coarse_delay, fine_delay | xschem leaves | xschem/coarse_delay.sch, xschem/fine_delay.sch |
| detector, tspc_div8 | xschem leaves | xschem/detector.sch, xschem/tspc_div8.sch |
| dcdl_cell, master_line, joist_analog | SPICE | spice/ |
| joist_ctrl, joist_regs, joist_logic | SystemVerilog | rtl/ |
| phase-domain model and measurements | Python | joist/ |

## 2. Results

RESULTS

## 3. Use

The project needs `signoff`, the sign-off tool installed on the build machine, besides ngspice 45, xschem, Verilator 5, Icarus Verilog, Yosys, OpenROAD-flow-scripts and the SKY130 PDK under `PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. Every item that is not met yet, or not built yet, stands in `signoff/pending` with its reason, and `signoff run` prints those items as open.

Two commands do all the set-up. The first builds the netlists and the co-simulation model, reruns the whole sign-off and writes `doc/datasheet.md` from its results. The second builds what the tests need and runs them.

```
make datasheet
make test
```

`bash .ci/run` is what continuous integration runs. It installs the packages, builds everything from source, runs `make test` and then `signoff run` on every configuration in `signoff/`. Development benches of single blocks are in `sim/`, one configuration for each block (for example `signoff sim sim/det.toml detector_offset --corner ss`), and `make devloop` closes the loop on behavioural blocks around the RTL.

## 4. Design rules

Leaf cells are xschem schematics, netlisted by the build into `build/netlist/`. Every device carries its junction areas (for nf = 1, ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um). Wire loads are estimated by one rule. Every internal signal net of a leaf carries 1 fF to ground and every output port 2 fF. `joist_analog` adds 10 fF on the launch and line routes, 5 fF on each master code bit, 2 fF on each slave code bit, and 2.5 fF and 1.5 fF on the slave's input and output, which matches the master cells' mean extra load.

## 5. The loop bench

The closed loop on transistors runs for over an hour a corner, so the loop bench uses the two runs that the specification allows. Both start from the same block runs at the corner (unit weights of one cell, detector offset, divider with the reference stopped, and the master line in place at code 0, whose extra delay over four lone cells is added to the model's line).

1. The settling run. The RTL of joist_ctrl and joist_regs runs in d_cosim around a behavioural divider, detector and line fitted to those block runs. It starts in counter mode at the fitted code nearest 2.5 ns plus four LSB (an override write and its release), holds lock, then takes a 10 % period step to 2.75 ns. It gives lock_cycles, counted from the bus edge that releases the override, and trajectory_error_pct against the model.
2. The transistor run. joist_analog alone runs for 25 reference cycles at 400 MHz with the strobe running, the slave on the code that the settling run loaded at lock, and the master code four LSB outside the dither pair on either side. The decision read on the second ref8 falling edge must be a correction of the right sign, and ref8 must count eight reference cycles. It gives slave_delay_ps and power_mw.

The logic's own power at ref/8 is not in power_mw, since it comes from the flow.

## 6. Run times

The times below are wall-clock times on this machine, eight cores shared by every run.

| Run | Time |
|---|---|
| Closed loop on transistors with the RTL in d_cosim, ss, one core (`signoff sim sim/loop.toml transistor --corner ss`, 1.2 us simulated) | 83.5 minutes (77.7 minutes of CPU) |
| The same at tt (940 ns simulated) | not finished in 60 minutes, stopped by signoff's time-out |
| Loop bench, one corner (block runs, settling run, two transistor decks side by side) | about 10 minutes |
| Curve bench, 256 codes, one corner | about 20 to 30 minutes |
| Whole `.ci/run` on eight cores | CI_TIME |

The transistor loop at ss locked at codes 11 and 12 after an override to code 20, held lock, and relocked at codes 17 and 18 after the period step to 2.75 ns. Its own SAR had found code 11 from reset before the override (development run, schematic; plot below). Because it runs well over 30 minutes a corner, sign-off uses the two runs of section 5.

![Closed loop on transistors at ss](doc/lock_transistor_ss.png)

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

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs `signoff`, the sign-off tool installed on the build machine, besides ngspice 45, xschem, Verilator 5, Icarus Verilog, Yosys and the SKY130 PDK under `PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. Every item that is not met yet, or not built yet, stands in `signoff/pending` with its reason, and `signoff run` prints those items as open.

Two commands do all the set-up. The first builds the netlists and the co-simulation model, reruns the whole sign-off and writes `doc/datasheet.md` from its results. The second builds what the tests need and runs them.

```
make datasheet
make test
```

`bash .ci/run` is what continuous integration runs: it installs the packages, builds everything from source, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## 4. Design rules

Leaf cells are xschem schematics in `xschem/`, netlisted by the build into `build/netlist/`. The levels above them are hand-written SPICE in `spice/`. Every device carries its junction areas (for nf = 1, ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um). Wire loads are estimated by one rule: every internal signal net of a leaf carries 1 fF to ground, every output port 2 fF, and `joist_analog` adds 10 fF on the launch and line routes and 5 fF on each code bit that runs to five cells.

## 5. Run times

RUN_TIMES

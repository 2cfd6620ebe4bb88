# joist design failures

Each entry is a failure met while building the design, with its cause and the fix that was taken. Entries are grouped by block.

## 1. rx

| Failure | Cause | Fix |
|---|---|---|
| SSTL_18 at ss, -40 C never switched, the stage node stopped at 1.04 V | Vtn + abs(Vtp) of the standard devices is about 1.70 V at ss and -40 C, leaving no headroom for tails and pairs at 1.71 V | Tails moved to nfet_01v8_lvt and pfet_01v8_lvt |
| With lvt tails and standard input pairs, SSTL_18 at ss, -40 C still failed | The pair drive from vref 0.9 V less the tail drop is below the standard threshold on both sides | Input pairs made lvt too (P pair at L = 0.35, the shortest lvt PMOS) |
| With an L = 0.15 N pair the rise and fall skew spread over 57 ps across corners and standards | At vref 0.75 V and cold the N pair starves, the bias node rises and the low stage gain turns this into skew at the fixed inverter trip point | N pair at L = 0.3 for gain and the inverter trip re-centred, spread now 38 ps (open, see pending) |
| With the bias node on the input side, delay at ss was 250 to 380 ps and skew up to 77 ps | The input then swings the bias node with the large tail gate capacitance | Not taken, the input drives the output-side pair |
| Delay at ss is 177 to 207 ps against an aim of 120 ps | Tail current of about 130 uA at ss, held by the 0.35 mW budget at tt, charges about 25 fF at the stage node | Open, listed in the pending list with the strobe rows |

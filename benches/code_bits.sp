* Code bits at CMOS levels from a code pin

* The voltage of pin code is the tuning code, 0 to 31, and each bit is 0 V or the supply. A bench sets the
* code with 'alter' on its own source, so that a new code needs no re-parse of the circuit. The sources are
* testbench elements, never part of a signed-off cell.
.subckt code_bits vdd vss code b4 b3 b2 b1 b0
bb4 b4 vss v = v(vdd,vss) * (floor((v(code,vss) + 0.5) / 16) - 2 * floor((v(code,vss) + 0.5) / 32))
bb3 b3 vss v = v(vdd,vss) * (floor((v(code,vss) + 0.5) / 8) - 2 * floor((v(code,vss) + 0.5) / 16))
bb2 b2 vss v = v(vdd,vss) * (floor((v(code,vss) + 0.5) / 4) - 2 * floor((v(code,vss) + 0.5) / 8))
bb1 b1 vss v = v(vdd,vss) * (floor((v(code,vss) + 0.5) / 2) - 2 * floor((v(code,vss) + 0.5) / 4))
bb0 b0 vss v = v(vdd,vss) * (floor(v(code,vss) + 0.5) - 2 * floor((v(code,vss) + 0.5) / 2))
.ends

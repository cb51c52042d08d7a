# Nasrel logic

The logic runs on the reference clock and drives the analog pins from registers. After `run` is set it raises `enable`, `settle` and `preset`, waits 32 cycles for the bias, then searches the eight bands by counting divider edges against 64 reference edges. The binary search over band[2:0] is followed by a count of the chosen band and of its upper neighbour, and the one nearer 64 is kept. `preset` then falls, the pump codes of that band are applied and the lock detector watches the running difference of reference and divider edges.

When the two counts lie either side of 64 the nearer band is kept at any distance. Otherwise the kept count must lie within a limit of 64, or search_fail is set at the end of the search, before any acquisition. The limits are parameters of `sequencer`, set there alone.

| parameter | value | applies to | origin |
|---|---|---|---|
| FINE_RANGE | 5 | every other band and count | an interior band is left unbracketed only when a count near 64 reads one edge off |
| LOW_END_RANGE | 24 | band 0 with a count above 64 | smallest `band0_reach_counts` of the ico bench, 24.56 at slow, 125 °C, rounded down |
| HIGH_END_RANGE | 1 | band 7 with a count below 64 | smallest `band7_reach_counts` of the ico bench, 2.50 at slow, 125 °C, rounded down and less one count |

The reach figures come from the ico bench at tt, slow and fast and both temperature ends, in the release run of commit d8d1fd9 (band DAC base 0.10 mA), on the schematic. A count can read one edge either way. The band 0 limit errs towards acceptance, because a target up to 0.56 count beyond the reach of band 0 is caught by the acquisition time-out, while a refused target that band 0 reaches would end a start at 2.5 GHz in search_fail. The band 7 limit errs towards refusal, because a target above the centre of band 7 lies above 5.8 GHz at every corner. Both end limits must be retuned when the band DAC changes.

The divider count is kept in the divider's own clock domain as a 5-bit Gray code and sampled by two flops on `ref_clk`. Only one bit changes per divider edge, so a sample is never more than one count off, even at the 850 MHz of band 7 at N = 8 (the top of its vint window at fast, -40 °C). The divider-domain counter is cleared asynchronously by `rst_n` and released by two divider edges.

The top module is `nasrel_logic` in `nasrel_logic.sv`. The reference input is named `ref_clk` because `ref` is a SystemVerilog keyword.

## Ports

| port | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | reference, 312.5 MHz |
| rst_n | in | 1 | asynchronous reset, active low, released on ref_clk |
| div | in | 1 | divider output, asynchronous to ref_clk |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 16 | write data |
| reg_write | in | 1 | write strobe, sampled on ref_clk |
| reg_rdata | out | 16 | read data, registered one cycle after reg_addr |
| enable | out | 1 | bias and ring enable |
| settle | out | 1 | fast-settle switch of the bias filters |
| preset | out | 1 | holds vint at vref and both Cp in reset |
| band | out | 3 | band in use |
| nsel | out | 3 | divide ratio N = 8 + 2·nsel |
| icode | out | 4 | integral pump code of the band in use |
| pcode | out | 4 | proportional pump code of the band in use |

## Registers

| address | name | fields | reset |
|---|---|---|---|
| 0x0 | control | [0] run, [1] auto band search, [2] restart (write only, reads 0), [3] relock on loss of lock, [4] open loop | 0x000a |
| 0x1 | divide | [2:0] nsel. Codes 5 to 7 are refused and set the invalid nsel flag | 0x0004 |
| 0x2 | band | [2:0] manual band | 0x0000 |
| 0x3 | status (read only) | [0] locked, [1] loss of lock (sticky), [2] search_fail, [3] invalid nsel (sticky), [6:4] band in use, [11:8] sequencer state | 0x0000 |
| 0x4 | counts (read only) | [8:0] last search count, [13:12] failed attempts, [15:14] losses | 0x0000 |
| 0x8 to 0xf | pump 0 to 7 | [3:0] icode, [7:4] pcode | 0x31, 0x41, 0x51, 0x62, 0x81, 0xb1, 0xf2, 0xf2 |

A restart clears search_fail, both sticky flags and the attempt and loss counts, and starts again from the bias wait. The reset pump codes and how they were chosen are those of the datasheet, "Register map".

The sequencer states are idle (0), settle (1), wait (2), count (3), acquire (4), locked (5), track (6), open (7) and fail (8). Track is the closed loop after a loss of lock with relock off, where lock can be declared again.

## Lock rules

| rule | value |
|---|---|
| window restart before lock | difference outside ±1 |
| lock declared | 256 cycles within ±1 |
| failed attempt | no lock 512 cycles after preset falls |
| loss of lock | difference outside ±1 once locked (at ±2 or beyond): in lock the synchroniser holds the difference on two neighbouring values within ±1, so ±2 is a lost or gained edge |
| counts cleared | 4096 cycles of lock |
| search_fail | two failed attempts, or two losses with relock on, or, when the counts of the chosen band and its upper neighbour do not lie either side of 64, a kept count further from 64 than its limit (FINE_RANGE, LOW_END_RANGE or HIGH_END_RANGE) |

With auto band search off, a failed attempt or a loss restarts acquisition in the manual band after 8 cycles of preset. In open loop mode `preset` stays high after the search and no lock is declared.

The testbench is `benches/logic/run.py` (cocotb in Icarus against the loop model). Its band tables are scaled to place a count half a count inside each end limit, where the band must lock, and one and a half counts beyond it, where search_fail must come at the end of the search (`band0_inside_reach`, `band0_beyond_reach`, `band7_inside_reach`, `band7_beyond_reach`).

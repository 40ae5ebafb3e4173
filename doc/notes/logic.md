# Pattern logic design notes

The pattern logic is `sawdex_pattern` in `rtl/`, synthesisable SystemVerilog with one module a file and the code tables in the package `pattern_pkg`. It sends an 8b/10b-coded PRBS7 or PRBS15 pattern on `tx_word` and checks the same pattern on `rx_word`, which may arrive at any bit offset. It runs on a 500 MHz word clock, 20 bits a word, so one end's 10 Gb/s lane is one word a cycle.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | word clock, 2 ns |
| rst | in | 1 | synchronous reset, active high. It is registered once before it fans out, so hold it for at least two words |
| prbs15 | in | 1 | 0 selects PRBS7 (x^7 + x^6 + 1), 1 selects PRBS15 (x^15 + x^14 + 1). Change it only while rst is high |
| tx_word | out | 20 | coded word to the serialiser |
| rx_word | in | 20 | raw bits from the deserialiser, in the same bit order, at any offset |
| clear_errors | in | 1 | synchronous clear of both counters, taken one word later |
| aligned | out | 1 | the comma offset is found and held |
| locked | out | 1 | the PRBS checker is locked |
| error_count | out | 16 | symbols received in error since lock or the last clear, saturating at 65535 |
| violation_count | out | 16 | invalid code groups and disparity errors since alignment or the last clear, saturating |

Every input is registered before use and every output comes straight from a register. The PRBS select is meant to be static, because a PRBS15 state switched to PRBS7 can hold seven zeros, from which PRBS7 never leaves.

## Word format

A word holds two 10-bit symbols. The first symbol is in bits 9:0 and the second in bits 19:10. Within a symbol, bit a is the lowest bit and is sent first, followed by b c d e i f g h j, so bit 0 of `tx_word` leaves the serialiser first. The data bytes come from the PRBS 16 bits a word, and the first generated bit is bit 0 (bit A) of the first byte, the same order as `to_bytes` in `tests/cases/make_pattern.py`. From reset with no comma words, the coded PRBS7 stream is exactly the committed lane pattern.

The code is that of IEEE Std 802.3, Clause 36 (the 5b/6b and 3b/4b tables, with D.x.A7 where the primary code would give a run of five). The only control group sent is K28.5.

## Comma schedule

A comma word is K28.5 followed by D16.2, the idle ordered set /I2/ of Clause 36. It puts the comma in the first symbol only, so the comma marks the word boundary as well as the symbol boundary, and it leaves the running disparity as it found it. The PRBS does not advance during a comma word.

| Rule | Value |
|---|---|
| comma words after reset, at least | 32 |
| frame length, one comma word then data | 256 words |
| commas that must agree on an offset before it is held | 2 |
| consecutive good data words to lock | 8 |

The last startup comma is position 0 of the first frame, so the first data word is position 1 and the next comma word comes 255 words later. In loopback the receiver is aligned 7 words after reset and locked 62 words after reset. A receiver that misses the startup commas aligns on the second frame comma it sees and locks after the next one.

## Pipeline

The clock leaves about 1.2 ns of logic at the slow corner (1.08 V, 125 C) after clock-to-Q, setup and a 5% derate. Every stage is therefore a lookup of a few inputs, a small mux or a short XOR tree. The two symbols' disparity flips are found from their own bytes in parallel, and the last encoder stage only picks each symbol's column from the running disparity and the first symbol's flip.

| Stage | Transmit | Receive |
|---|---|---|
| 1 | frame position and comma flag | rx_word and the word before it, a 40-bit window |
| 2 | PRBS word or comma word, PRBS held during a comma | comma search at the 20 offsets |
| 3 | 5b value as one-hot lines | offset of the hit |
| 4 | 6b codes of both columns, 6b flip, A7 flags | shift by whole nibbles, with the offset held after two agreeing commas as one-hot selects |
| 5 | 10b codes of both columns and the symbol's flip | shift by bits |
| 6 | column choice, running disparity, `tx_word` | abc, dei and fghj as one-hot lines |
| 7 | | byte, K28.5 and the disparity set by each sub-block |
| 8 to 10 | | the byte coded again in both columns |
| 11 | | column match |
| 12 | | running disparity, invalid and disparity flags |
| 13 | | frame position, the successor of the received word |
| 14 | | comparison with the reference |
| 15 | | lock and symbol errors |
| 16 | | counters |

An error on `rx_word` reaches `error_count` about 17 words later.

The decoder finds the byte of a symbol from tables, codes that byte again in both columns and compares. A symbol that matches neither column is invalid. One that matches only the column the running disparity does not allow is a disparity error. The running disparity is followed from the received bits, not from the code tables, so a fault in the encoder's flip still shows up at the receiver.

The checker's reference is loaded from every received data word (through the PRBS step) until 8 consecutive data words agree with it, and only after a comma has set the frame position. It then runs free, so a wrong bit never reloads it. Before lock a K28.5 marks a comma word, after lock the frame position does, so that an error in a comma can not make the reference skip a step. Alignment and lock are held until reset.

The counters keep three low bits with the carry taken from flags held beside them. The successor of the 13 high bits is built in two halves over two words. A carry comes at most every fourth word, so the successor has settled by then and the count is always read whole.

## What one line-bit error counts as

Once locked, every received symbol is checked once. A data symbol is in error if its byte differs from the reference, if it decodes as a control group, or if it is invalid. In a comma word the first symbol must be K28.5 and the second D16.2. Each symbol in error adds 1 to `error_count`, so one flipped line bit in a data symbol adds exactly 1, although 8b/10b may turn it into several wrong bits of the byte. The disparity error that the same flip raises a few symbols later goes to `violation_count` only, together with invalid groups. One flipped bit therefore adds 1 or more to `violation_count`.

## Testbenches

`python3 benches/logic.py` compiles each testbench in `benches/logic/` with `iverilog -g2012 -Wall` and runs it with vvp. It fails on any compiler warning. Its build products go to `$SIGNOFF_DIR` when that is set and to `build/logic/` otherwise. It ends with `failures = N`, the sum over the testbenches, and `reset_unknowns = N`. It exits non-zero when a tool is missing, a compile fails or a testbench ends without its summary. Name testbenches to run only those. `--lint` also runs `verilator --lint-only -Wall` and a generic Yosys synthesis through `read_slang` and prints the cell count. More testbenches are added to the list `TESTBENCHES` at the top of the script, each with its own extra sources and iverilog options if it needs them.

| Testbench | Checks |
|---|---|
| tb_prbs | both parallel generators bit by bit against a serial LFSR over 2 PRBS15 periods, the return to the seed after 127 and 32767 bits, the ones in a period, the first 64 PRBS7 bits of `tests/test_pattern.py`, the word held while not advancing |
| tb_coder | 15 code groups in both columns typed from Clause 36, Tables 36-1 and 36-2, a seven-word sequence through the encoder from reset, every byte and K28.5 in both columns through the decoder, invalid groups and a wrong-column group, the lane pattern file, and 40,000 words of coded PRBS15 with comma words, with the running disparity at every sub-block end, the longest run and the decoded bytes |
| tb_reset | every output bit for 3000 words after reset in three runs (PRBS7 and PRBS15 in loopback, PRBS7 on a line of zeros), `reset_unknowns` = output bits seen X or Z |
| tb_loop | tx_word back into rx_word through a bit shifter at offsets 7, 13, 10, 1, 4 and 19 bits. Alignment, lock, no errors over 600 words, 6 single-bit flips in separate data symbols give exactly 6 errors, clear, 1 more flip gives 1. At offset 4 the line is connected only after the startup commas. At offset 19 every data symbol is then corrupted for 33,500 words and the count must hold at 65535 |

The planted fault `tests/faults/disparity_after_comma.patch` gives K28.5 no disparity flip in the symbol lookup, so the encoder keeps the running disparity after every K28.5. Apply it with `patch -p1` to a copy of `rtl/`, `benches/` and `tests/cases/`.

## Results

| Run | Result |
|---|---|
| `python3 benches/logic.py --lint` on this tree | failures = 0, reset_unknowns = 0 |
| the same with the planted fault applied to a copy | failures = 17 (tb_coder 11, tb_loop 6) |
| `verilator --lint-only -Wall` on `rtl/` | clean |
| `yosys -p "read_slang rtl/*.sv --top sawdex_pattern; synth -top sawdex_pattern; stat"` | 3254 generic cells, of which 938 flip-flops, no latches |

A pre-layout timing check was run outside the flow: Yosys with the slow Liberty file (1.08 V, 125 C), then OpenROAD's `repair_design` and `repair_timing` without placement, an ideal clock and a 5% late derate. With the clock tightened to 1.5 ns the worst path misses by 0.10 ns, so the longest register-to-register path takes about 1.6 ns of the 2 ns and leaves about 0.4 ns for wires and clock skew. The OpenROAD flow gives the figures that count.

Yosys's own `read_verilog -sv` does not parse the package, so read the RTL with `read_slang`. The testbenches compile and pass with Icarus 13, the first on PATH, and with Icarus 12.

## Design failures

**K28.5 decoded as 0x5C.** K28.5 in the RD+ column ends in 0101, which is the 3b/4b code of D.x.2, so the data table decoded it as 0x5C, and tb_coder failed on every K28.5 sent in that column. The decoder now sets the byte to 0xBC whenever it sees K28.5.

**Lock before the frame position was known.** A receiver whose line came up after the startup commas locked on 8 good data words before it had seen any comma, so it predicted the comma words at the wrong place and counted errors at every frame (8 errors on a clean line in tb_loop). Lock now also needs a comma to have set the frame position.

**Synthesis moved registers into the tables.** The 5b/6b table was first written as a case, and later as an indexed constant. Yosys turned both into ROMs and merged the register in front of each into its read port, which put the lookup in series with the stage before it (10 gate levels from the comma flag through the 6b lookup). The tables are now built at elaboration and read as sums of products, which Yosys leaves as logic.

**Lookups and fan-out too deep for the slow corner.** The first pre-layout checks closed at 2 ns with at most 0.03 ns to spare after the derate, which leaves nothing for wires. The lookups of 5 and 6 inputs took 6 to 7 gates after a high fan-out register, `rst` and `clear_errors` went straight into the reset gating of about 900 flip-flops, the aligner shifted by a 20:1 mux, and the counters carried through a 4-bit adder into 12 enables. The control inputs are now registered, the lookups take one-hot lines from a stage of their own, the shifter uses one-hot selects in two steps, the counters work as described above, and the checker's frame position keeps its end of frame as a registered flag.

**Junk from the symbol lookup after reset.** With the lookup in three stages, its registers reset to zero and put out two code groups after reset that held a comma at offset 15. The aligner took them as two agreeing commas and held the wrong offset, so three of the six loopback cases never locked. Every stage of the symbol lookup now resets to the lookup of the comma word's bytes, and `tx_word` resets to the comma word, so nothing but commas leaves the encoder until the first real word.

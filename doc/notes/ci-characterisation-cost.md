# CI ran past its two hours on the line characterisation

The clean-clone CI run on 5322d08 was stopped at 7200 s with the model and logic benches still in their line deck and the fault stage not started. Every command bench that uses the loop model characterises the blocks at its own corner first, and the line deck had become the largest part of that. After the pulse-loss and floor runs were added (note "Loop model: a long line loses its pulses and stops clk_logic") one deck ran all eight bands in series, the delay search and then the loss walk, in about 25 minutes at tt. The loop, loop_half and loop_gap benches ran it too, at three corners each, although their line starts within a tenth of a period of lock and never comes near a pulse loss. That was about 200 core-minutes of loss runs whose figures no bench read.

We timed the deck's parts on the loop bench's own deck at tt (build/char in a scratch folder). The delay search alone, without the loss runs, took 122 s on one core. KLU gave no gain on this small circuit (121 s). So the loss walk is about nine tenths of the deck.

## Fix

- The deck now runs one band, and characterise() runs the eight band decks side by side, with the other blocks' decks beside them. At tt the eight decks made 24 to 31 runs each and finished in about 11 minutes of wall time on a loaded machine.
- The loss runs are a part of the characterisation of their own. The model and logic benches keep them. The loop benches and the whole-core fine walk leave them out, and their model then passes every pulse. The loop bench prints the model's largest line error in its steps (15.5 ps at tt) and fails if the model's line ever runs longer than 1.1 periods, where the loss runs would be needed.
- The characterisation decks go through a cache under build/deck_cache, keyed by the content of the corner's header, the netlist, the parameters and the deck body. A bench that asks for a run that another bench has made, or is making, at the same corner takes its log. The logic bench shares the model bench's decks at tt, and loop_half and loop_gap share the loop bench's line, pump and preset decks. A fault's copy changes the netlist, so it makes its own runs.
- The line and interpolator bench searches the 320 MHz band from band 7 down. The answer lies in the upper half (band 6 at tt, 4 at ss), so the search takes two to four runs where the upward one took six to eight. The 640 MHz search still steps up from band 0 as maadll_ctrl does.

A coarser step for the loss runs was tried and rejected. With a step ceiling of T/50 instead of T/100 and 10 periods instead of 16, 33 of the 103 reach and floor figures of the eight bands at tt changed or went missing, some by two or more taps (build/loss in a scratch folder, against the model bench's own run). The pulses die on their edge rates, which the coarser step does not resolve.

## Figures with the change

At tt the model bench gave bandwidth_640 19.0 to 23.4 MHz, bandwidth_320 12.9 to 14.8 MHz and cold start 1.8 / 6.6 µs (build/t_model), against 18.7 to 23.4, 13.0 to 14.9 and 1.8 / 6.6 before. The delay search now guesses each point from the points above it in the same band rather than from the bands below, so some delays come from another clock period, within the search's 0.6%. The loop bench at tt gave the same figures as the CI run on 5322d08 to the last digit (build/t_loop).

## Floor runs from 0 V up

The floor runs then went down from the point that lost tap 6 to 0 V, up to seven runs a band, while the floors take only the highest run that passes the tap again. In every band at tt (build/t_model) the runs that passed tap 6 lay in one stretch up from 0 V, and in bands 3 to 7 only the 0 V run did. The floor runs now go up from 0 V and stop after the first run that misses tap 6 (note "Loop model: a long line loses its pulses and stops clk_logic"). At tt the eight band decks made 22 to 25 runs each instead of 24 to 31, the model bench took 1040 s of CPU against 1738 s, and its block file and every figure it prints were the same to the last digit (signoff sim model at tt, build/t_model2 against build/t_model).

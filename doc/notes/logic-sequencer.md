# Logic: four sequencer faults met while closing the loop

We met four faults in `sumilo_logic` while its cases first ran against the loop model and the
behavioural stand-in of tests/rtl/loop_standin.sv. Each was seen in one run, mended, and the run then
passed.

| Fault | Run that showed it | Cause | Fix |
|---|---|---|---|
| `lock` gave zero-width pulses in Icarus | Icarus runs of the logic in the loop | `lock` was given a default and then overridden in the same process, so the output glitched on every evaluation | outputs are registered from their next-state values |
| lock came back after a realignment and then fell again | cocotb case misalignment_k1 (Icarus) | windows counted before the realignment still stood as the two latest windows | a misalignment clears the window history |
| a slipping ring never raised the frequency flag | cocotb monitor-latency case (Icarus) | the window restarted at every misalignment, and a slipping ring misaligns every few cycles, so no window ever closed | only a loss of reference restarts the window |
| a slow first acquisition was cut off and the search restarted | cocotb cold-start cases at the tt parameters (Icarus), whose acquisition takes about 1400 cycles | the 1024-cycle relock timer also started at the first alignment after the searches | only a realignment starts the timer |

These were runs of the logic against stand-ins, not against the circuits.

* pirquench model blocks: stage-2 pair offset from the kit's mismatch
* The control section and the devices are written by pirquench/model_bench.py.

* Turn on the kit's mismatch for this deck alone, so each device below draws
* its own sample. The draws repeat, because the header fixes the seed.
.param MC_MM_SWITCH=1

# Logic pass stopped at the first frame edge at ff_hot

What failed: pass 1 of the testmode bench (sequencer, kit drivers, route and level shifters) at
ff_hot stopped at 5.501 us, the first clock edge of the first frame, with "Timestep too small
... trouble with node xlrs.a". Yesterday's ff_hot and ss_cold runs of testmode and column had
stopped within 3 s in the same way.

Cause: at that edge about ten outputs switch together. The output bridges ramped the kit
drivers' inputs in 1 ns, and the fastest corner's drivers and level-shifter latches then
switched faster than the step control could follow. The ramp at a driver's input is not a
circuit figure: the kit driver makes its own edge on the route.

Fix: the output bridges ramp in 3 ns (benches/include/sequencer.inc). The ff_hot logic pass
then ran past that edge (a 30 us run at ff_hot).

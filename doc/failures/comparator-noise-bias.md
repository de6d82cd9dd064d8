# Comparator: noise estimate at the wrong bias

## Design

The noise testbench needs a DC point that stands for the integration phase, where the input pair is in saturation and the latch has not yet started to regenerate.

## Failure

The first attempt solved the operating point with the clock high and the inputs equal, which puts the latch at its balanced point. There the pair sits in triode (integration nodes at 0.19 V with the tail at 0.175 V), and the operating point of the noise analysis did not converge. The second attempt held the latch outputs at vdda and took the noise at the integration nodes, but those nodes are the sources of the cross-coupled NMOS, which then copy their own gate noise straight onto the output, and flicker noise of those small devices dominated the estimate. Referring the result by the input-referred density also counted above 1 GHz a rise that comes only from the falling gain, which added about 28 uV.

## Fix

The latch outputs are held at vdda and the differential current in the holding sources is the output, so the cross-coupled NMOS work as cascodes as they do in the first phase of evaluation. The output noise is referred to the inputs by the gain at 1 MHz and weighted by the integrator of the measured integration time. The result now moves by less than 1 uV between upper limits of 1, 10 and 100 GHz.

## Runs
Versions of the noise bench during the first cut, on the schematic. The figure today is comparator_noise 63.8, 53.7
and 77.0 uV at tt, ss and ff (`signoff sim signoff/rodwakesar.toml noise --corner C`, schematic).

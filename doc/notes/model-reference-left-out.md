# The model's transients with ensil_iref

The model's first two-tone run kept the extracted ensil_iref beside the model in the LNA fixture. One level of 300 ns took 11.5 minutes, and a 20 ns run 55 s, of which the reference's 253 transistors took all but 0.05 s.

## Cause

Every time step evaluates the reference's PSP devices (about 27 ms a step), although the model takes its bias from its own parameters and the reference only feeds the model's IBC and IBO inputs.

## Fix

The model's decks use benches/ensil_amp_model.spice, an ensil_amp that holds the model in place of ensil_rf and leaves ensil_iref out, with the straps' estimated loads on IBC and IBO. The characterisation still runs ensil_iref and ensil_rf together, so the bias currents and the input resistances of the mirrors at each corner are in the parameters. A 300 ns level now takes about one second.

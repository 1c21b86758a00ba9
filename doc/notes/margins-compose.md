# Saturation margin hid negative margins

The margins bench built its list of eight margins with ngspice's `compose margins values $&a $&b ...`. compose reads a negative value as a subtraction from the value before it, so a device out of saturation merged into its neighbour and margin_min_mv could pass while a device was in triode. With the start-up pull-up fault planted, the bench printed 79.9 mV while M3 sat at -200 mV, MPC at -175 mV and MPO at -56 mV.

## Fix

The margins are written into an indexed vector (`let margins[i] = ...`), and vecmin reads it. A check in ngspice with the values 5, -7 and 3 gives -7.

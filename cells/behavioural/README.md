# Behavioural blocks

Ideal stand-ins for every block of the data path, with the transistor cells' exact ports (doc/blocks.md),
used to close the lane before and while the transistor cells were swapped in one at a time
(`make lane-dev BEHAV="ctle_stage sampler"` takes the named blocks from here). They use B sources and
XSPICE devices, so they are never listed as cells in signoff and no sign-off figure comes from them.

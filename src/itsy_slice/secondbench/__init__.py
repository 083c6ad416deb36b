"""A second bench for every Liberty entry, sharing no code with the characteriser (issue 25).

Its own Liberty reading (libread, liberty-parser), its own plan of what to simulate (plan), its
own deck writer with its own ramp sources and load capacitors, measured by ngspice's .meas
(deck), its own comparison (check); the simulator setup and the extraction are the project's
one statement of them (simsetup, verify.magic_extract). Nothing here imports characterize/.
"""

opdump: operating point of every net, for the node sets
* ==============================================================================
* opdump.sp                  Operating point for benches/nodesets.py
* ==============================================================================
* The filter at code 3, the trim pins' default, with its inputs at the common
* mode. benches/nodesets.py reads nodes.txt and fits the node sets to it.

.include fixture.inc

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
op
.include guard.inc
set width = 200
print all > nodes.txt
.endc

.end

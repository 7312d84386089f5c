survey: operating point of every MOS device after trim
* ==============================================================================
* survey.sp                  Operating point of every MOS device
* ==============================================================================
* The device lists come from records/survey.py, which writes them from the
* netlists into build/survey before each run.

.include fixture.inc

vinp    srcp   0      dc {vicm}
vinn    srcn   0      dc {vicm}

.control
.include trim.inc

* guard nodes and every device's vectors
save v(outp) v(outn) v(srcp) v(srcn) i(vsup)
.include ../build/survey/save.inc

* A failed op would silently turn into a transient one, so the operating
* point is taken at the end of a transient that starts from it.
tran 20n 20u
.include guard.inc

let survey_last = length(time) - 1
.include ../build/survey/print.inc
.endc

.end

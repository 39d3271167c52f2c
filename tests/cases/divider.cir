* divider raw file case, made by: sh tests/cases/make_cases.sh
* ------------------------------------------------------------------------------
* divider.cir    resistor divider and RC low-pass for raw file reading
* ------------------------------------------------------------------------------

V1   in  0    DC 0  AC 1  PULSE(0 1 1u 1u 1u 3u 10u)
R1   in  out  1k
R2   out 0    3k
R3   in  lp   1k
C1   lp  0    1n

.control
set num_threads=1

* Transient
tran 1u 8u
set filetype=binary
write divider_binary.rawfile
set filetype=ascii
write divider_ascii.rawfile

* AC, appended as a second plot
ac lin 3 100k 300k
set appendwrite
write divider_ascii.rawfile
set filetype=binary
write divider_binary.rawfile
.endc

.end

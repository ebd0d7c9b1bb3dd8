# abstract of one drawn block, read by sign-off's lef check; the LEF stays in build/
gds readonly true
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)

# without these two, the LEF has no PIN
select top cell
port makeall

lef write $::env(LEF_OUT) -hide
quit -noprompt

set gds $::env(LEF_GDS)
set cell $::env(LEF_CELL)
set out $::env(LEF_OUT)

gds read $gds
load $cell
select top cell
port makeall
lef write $out -hide
quit -noprompt

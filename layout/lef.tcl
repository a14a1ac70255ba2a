# Every label of the top cell becomes a port, and the inside is hidden under obstructions.
gds read $::env(GDS)
load centroid
select top cell
port makeall
lef write $::env(LEF) -hide
quit -noprompt

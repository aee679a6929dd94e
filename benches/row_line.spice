* Row line that a pixel's SEL hangs on, for the channel benches

* A row driver at 3.3 V levels drives 256 pitches of wire carrying the select
* gates of the other pixels on the row. The benches time settling from SEL's
* 50 % point on the line node, which is the pixel's own gate.
.subckt rowel_row_line drive line
rdrive drive line 2k  $ driver output resistance with the line's wire resistance
cline line 0 1.5p     $ 7.7 mm of wire and 255 select gates
.ends rowel_row_line

* a flip-flop's internal clock made of ideal parts: cn is CLK inverted 30 ps
* late, cp is cn inverted 20 ps late, and Q follows D
.subckt clock_standin D CLK Q VDD VSS
tfirst CLK VSS late VSS z0=100k td=30p
rfirst late VSS 100k
ecn cn VSS VDD late 1
tsecond cn VSS later VSS z0=100k td=20p
rsecond later VSS 100k
ecp cp VSS VDD later 1
rq D Q 1k
.ends

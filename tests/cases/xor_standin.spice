* An xor of ideal pull-up and pull-down conductances with known capacitances
* on its pins, for the gate bench's energy. Y charges only through the pull-up
* from VDD, so each rise of Y takes C x VDD^2 from VDD.
.subckt xor_standin A B START Y VDD VSS
ca A VSS 25f
cb B VSS 25f
cy Y VSS 200f
* each input's logic level, 0 below 40 % of the supply and 1 above 60 %
bla la 0 v = min(max((v(A, VSS) / v(VDD, VSS) - 0.4) / 0.2, 0), 1)
blb lb 0 v = min(max((v(B, VSS) / v(VDD, VSS) - 0.4) / 0.2, 0), 1)
bx x 0 v = v(la) + v(lb) - 2 * v(la) * v(lb)
* 300 ohm each at full strength, never both on, and smooth enough for the bench's 5 ps step
bup VDD Y i = max(2 * v(x) - 1, 0) * v(VDD, Y) / 300
bdown Y VSS i = max(1 - 2 * v(x), 0) * v(Y, VSS) / 300
.ends xor_standin

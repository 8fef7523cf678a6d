* development stand-in for the bias

* BIAS STAND-IN
* Development decks only: ideal sources give vtn from 0.25 vdd to 0.75 vdd over the trim code, and vtp = vdd - vtn.
.subckt bias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd vss
Bvtn vtn vss V = u(v(bias_en)-v(vdd)/2)*v(vdd)*(0.25 + 0.5*(u(v(trim0)-v(vdd)/2) + 2*u(v(trim1)-v(vdd)/2) + 4*u(v(trim2)-v(vdd)/2) + 8*u(v(trim3)-v(vdd)/2) + 16*u(v(trim4)-v(vdd)/2) + 32*u(v(trim5)-v(vdd)/2) + 64*u(v(trim6)-v(vdd)/2) + 128*u(v(trim7)-v(vdd)/2) + 256*u(v(trim8)-v(vdd)/2))/511)
Bvtp vtp vss V = v(vdd) - v(vtn)
.ends

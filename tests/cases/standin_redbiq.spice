* Stand-in `redbiq` for the trim back-end tests: a behavioural gm-C biquad (a test
* circuit, not product), with the product top's ports. Its gm follows the trim code read
* from the pin levels and falls with temperature like the poly resistor:
*   gm = gm0 ((15 + code)/27)^0.65 / (1 + 514e-6 (T - 27)) (1 + 0.25 (vdd - 1.8))
* C1 = 10 pF and C2 = 4 pF per side (+ the bench's 1 pF ADC load = 5 pF), so
*   f0 = gm / (2 pi sqrt(C1 C2)), Q = sqrt(C2/C1) = 0.707 (the -3 dB point is f0);
* gm0 = 45.318 uS puts code 12 at 1.02 MHz at 27 C.
.subckt redbiq vdd vss inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 range en
bvcm vcm vss v = 0.5*v(vdd,vss)
bcode code vss v = u(v(trim0,vss)-0.5*v(vdd,vss)) + 2*u(v(trim1,vss)-0.5*v(vdd,vss))
+ + 4*u(v(trim2,vss)-0.5*v(vdd,vss)) + 8*u(v(trim3,vss)-0.5*v(vdd,vss))
+ + 16*u(v(trim4,vss)-0.5*v(vdd,vss))
bgm gm vss v = 45.318e-6*pow((15+v(code,vss))/27, 0.65)/(1+514e-6*(temper-27))
+ *(1+0.25*(v(vdd,vss)-1.8))
* integrator 1 per side: C1 s v1 = gm (vin - vout)
b1p vss n1p i = v(gm,vss)*(v(inp)-v(outp))
b1n vss n1n i = v(gm,vss)*(v(inn)-v(outn))
c1p n1p vss 10p
c1n n1n vss 10p
* integrator 2 per side: C2 s vout = gm (v1 - vout)
b2p vss outp i = v(gm,vss)*(v(n1p)-v(outp))
b2n vss outn i = v(gm,vss)*(v(n1n)-v(outn))
c2p outp vss 4p
c2n outn vss 4p
* leaks that give every node a DC path (gain error 1e-5)
rl1p n1p vcm 1e9
rl1n n1n vcm 1e9
rl2p outp vcm 1e9
rl2n outn vcm 1e9
.ends redbiq

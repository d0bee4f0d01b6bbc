# gmin at the cold corners

With the tee switches, xp and xn carry more junctions, and ngspice puts gmin across each of them. At ss, 0 C the feedback stacks read about 2.8e16 ohm, so a few conductances of 1e-18 S beside them moved the high-pass corner by 2.7 % when gmin went from 1e-18 to 1e-20 (the gmin row allows 1 %). The simulations now run at gmin 1e-19, and the gmin bench compares 1e-19 with 1e-21, which moves the corner by 0.40 % at ss (schematic, `signoff sim signoff/raife.toml gmin --corner ss`). The operating points still converge at every corner and crossing.

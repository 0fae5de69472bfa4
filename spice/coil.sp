.subckt coil p n vss

* series loss sets Q = 10.0 at 4 GHz together with the substrate path
rp p a 1.23
lcoil a b 1n
rn b n 1.23

* substrate
csubp p sp 25f
rsubp sp vss 300
csubn n sn 25f
rsubn sn vss 300
.ends

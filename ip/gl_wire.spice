*------------------------------------------------------------------------------
* gl_wire.spice   4 mm twisted Metal4 pair as an RC ladder
*------------------------------------------------------------------------------
* Capacitance from the drawn 100 um segment (layout/wire_seg.py: w = s = 0.8 um,
* a grounded neighbour 0.8 um off each side, one twist over Metal5), extracted
* by `make structures`, typical:
*   C_g     76.46 aF/um   one wire to ground (neighbour and substrate)
*   C_pair  64.25 aF/um   wire to wire, the twist's crossing included
*   C_dm   204.96 aF/um   C_g + 2 C_pair, 0.820 pF a wire over 4 mm
* Resistance from the sheet resistance: 125 squares a 100 um section.

*----- 40 sections of 100 um --------------------------------------------------
.subckt gl_wire ap an bp bn vss
xs0 ap an p1 n1 vss gl_wire_seg
xs1 p1 n1 p2 n2 vss gl_wire_seg
xs2 p2 n2 p3 n3 vss gl_wire_seg
xs3 p3 n3 p4 n4 vss gl_wire_seg
xs4 p4 n4 p5 n5 vss gl_wire_seg
xs5 p5 n5 p6 n6 vss gl_wire_seg
xs6 p6 n6 p7 n7 vss gl_wire_seg
xs7 p7 n7 p8 n8 vss gl_wire_seg
xs8 p8 n8 p9 n9 vss gl_wire_seg
xs9 p9 n9 p10 n10 vss gl_wire_seg
xs10 p10 n10 p11 n11 vss gl_wire_seg
xs11 p11 n11 p12 n12 vss gl_wire_seg
xs12 p12 n12 p13 n13 vss gl_wire_seg
xs13 p13 n13 p14 n14 vss gl_wire_seg
xs14 p14 n14 p15 n15 vss gl_wire_seg
xs15 p15 n15 p16 n16 vss gl_wire_seg
xs16 p16 n16 p17 n17 vss gl_wire_seg
xs17 p17 n17 p18 n18 vss gl_wire_seg
xs18 p18 n18 p19 n19 vss gl_wire_seg
xs19 p19 n19 p20 n20 vss gl_wire_seg
xs20 p20 n20 p21 n21 vss gl_wire_seg
xs21 p21 n21 p22 n22 vss gl_wire_seg
xs22 p22 n22 p23 n23 vss gl_wire_seg
xs23 p23 n23 p24 n24 vss gl_wire_seg
xs24 p24 n24 p25 n25 vss gl_wire_seg
xs25 p25 n25 p26 n26 vss gl_wire_seg
xs26 p26 n26 p27 n27 vss gl_wire_seg
xs27 p27 n27 p28 n28 vss gl_wire_seg
xs28 p28 n28 p29 n29 vss gl_wire_seg
xs29 p29 n29 p30 n30 vss gl_wire_seg
xs30 p30 n30 p31 n31 vss gl_wire_seg
xs31 p31 n31 p32 n32 vss gl_wire_seg
xs32 p32 n32 p33 n33 vss gl_wire_seg
xs33 p33 n33 p34 n34 vss gl_wire_seg
xs34 p34 n34 p35 n35 vss gl_wire_seg
xs35 p35 n35 p36 n36 vss gl_wire_seg
xs36 p36 n36 p37 n37 vss gl_wire_seg
xs37 p37 n37 p38 n38 vss gl_wire_seg
xs38 p38 n38 p39 n39 vss gl_wire_seg
xs39 p39 n39 bp bn vss gl_wire_seg
.ends gl_wire

*----- one pi-section ---------------------------------------------------------
.subckt gl_wire_seg ap an bp bn vss
.param lseg = 100

* series Metal4
rp    ap  bp   {wire_rsq*lseg/0.8}
rn    an  bn   {wire_rsq*lseg/0.8}

* to ground, half at each end
cgpa  ap  vss  {0.5*76.46e-18*lseg*wire_cscale}
cgpb  bp  vss  {0.5*76.46e-18*lseg*wire_cscale}
cgna  an  vss  {0.5*76.46e-18*lseg*wire_cscale}
cgnb  bn  vss  {0.5*76.46e-18*lseg*wire_cscale}

* wire to wire
cpa   ap  an   {0.5*64.25e-18*lseg*wire_cscale}
cpb   bp  bn   {0.5*64.25e-18*lseg*wire_cscale}
.ends gl_wire_seg

.subckt gen_pair X1 X2 INN INP T VSS

* 400 um2 a side, because the offset reaches RAIL ten times larger
* units of two 10 um fingers about a shared drain, so that each finger has a source of its own
* INP has 24 fingers against 20, so the loop settles with INP 9 mV above INN. A core whose npn13G2 barely
* conduct gives two equal branch voltages, and this offset drives it on to its operating point.
xm1 X1 INN T T sg13_hv_pmos w=200u l=2u ng=20 as=68p ad=38p ps=413.6u pd=207.6u
xm2 X2 INP T T sg13_hv_pmos w=240u l=2u ng=24 as=81.6p ad=45.6p ps=496.3u pd=249.1u

* dummies at the ends of the row, every terminal on T
xmd1 T T T T sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmd2 T T T T sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends gen_pair

* rodwakesar analog top level
* the blocks' own files are supplied beside this one by the benches' runner

.subckt sar_analog vdda vssa vin vref ref fb vx x y pd ref_en trk cmp_clk
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec

xrefbuf vdda vssa pd ref_en vref ref fb refbuf

* reference decap, 4 x 2.5 pF
xcdecap0 ref vssa cap_cmim w=40.8u l=40.8u
xcdecap1 ref vssa cap_cmim w=40.8u l=40.8u
xcdecap2 ref vssa cap_cmim w=40.8u l=40.8u
xcdecap3 ref vssa cap_cmim w=40.8u l=40.8u

xsampler vdda vssa pd trk ref_en vin ref vx x y b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 sampler

xdac vdda vssa trk ref x d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 dac

xcomparator vdda vssa pd cmp_clk x y dec comparator

* estimated wire loads
* ref runs the length of the driver row and up to the decap
xwire_ref ref vssa cparasitic c=300f
xwire_x x vssa cparasitic c=150f
xwire_y y vssa cparasitic c=30f
xwire_vx vx vssa cparasitic c=60f
* bottom plates: a fixed run to the sampler plus a share of the array's routing
xwire_b0 b0 vssa cparasitic c=10f
xwire_b1 b1 vssa cparasitic c=10f
xwire_b2 b2 vssa cparasitic c=11f
xwire_b3 b3 vssa cparasitic c=12f
xwire_b4 b4 vssa cparasitic c=15f
xwire_b5 b5 vssa cparasitic c=20f
xwire_b6 b6 vssa cparasitic c=30f
xwire_b7 b7 vssa cparasitic c=50f
xwire_b8 b8 vssa cparasitic c=90f
xwire_b9 b9 vssa cparasitic c=170f
xwire_b10 b10 vssa cparasitic c=10f

.ends sar_analog

* OTA1 wiring estimates

* OTA1's wiring inside the drawn first integrator, from its extraction; the folding nodes'
* coupling to the tail is taken to ground, and Ci1's own wiring is left to Ci1
cwf1 xota1.foldn 0 122f
cwf2 xota1.foldp 0 122f
cwt xota1.tail 0 237f
cwv xota1.vddo 0 142f
cwl1 xota1.topn 0 21f
cwl2 xota1.topp 0 21f
cwd1 xota1.degn 0 80f
cwd2 xota1.degp 0 80f
cwc xota1.cmtail 0 70f
cwo1 o1p 0 138f
cwo2 o1n 0 138f
cwoo o1p o1n 64f

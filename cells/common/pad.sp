.subckt pad pad core vss
Rstrap pad core {0.2*rscale}     $ top-metal strap from bump to the core's first via stack
Cpad   pad vss  {150f*cscale}    $ pad metal plus ESD diodes: the stated 150 fF
.ends pad

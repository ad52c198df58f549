* WIGSA level shifter

.subckt wigsa_lvlshift VDDA VSS DVDD IN OUT OUTB

* complement input on DVDD
xinvp inb IN DVDD DVDD sg13_hv_pmos w=4u l=0.4u ng=1     $ 0.3 V overdrive at ss -40 C and 1.08 V into one pull-down gate
xinvn inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* pull-downs
xdownb latb IN VSS VSS sg13_hv_nmos w=16u l=1u ng=2     $ 6x the latch pull-up at ss -40 C, 3.6 V, 1.08 V
xdown lat inb VSS VSS sg13_hv_nmos w=16u l=1u ng=2      $ mirror of xdownb

* cross-coupled latch
xupb latb lat VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1    $ long and narrow so the pull-down wins by 3 sigma
xup lat latb VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1     $ mirror of xupb

* output buffers
* Keep every device that sits off between VDDA and VSS at L of 1 um or more, because
* that is what holds the power-down current at 125 C.
xoutp OUT latb VDDA VDDA sg13_hv_pmos w=12u l=1u ng=2   $ 0.8 pF of switch gates and wire within 20 ns
xoutn OUT latb VSS VSS sg13_hv_nmos w=6u l=1u ng=1      $ half the PMOS width for equal edges
xoutbp OUTB lat VDDA VDDA sg13_hv_pmos w=12u l=1u ng=2  $ same as xoutp, keeps the latch loads equal
xoutbn OUTB lat VSS VSS sg13_hv_nmos w=6u l=1u ng=1     $ same as xoutn

.ends

.subckt pad_esd pad vcc gnd
xdvdd vcc pad gnd diodevdd_2kv                   $ kit 2 kV diode to vcc
xdvss vcc pad gnd diodevss_2kv                   $ kit 2 kV diode to gnd
xcpad pad gnd cap_cmim w=9.97u l=9.97u           $ 151 fF: the diodes give 49 fF at 2.34 V, so the node reaches 200 fF at tt
.ends pad_esd

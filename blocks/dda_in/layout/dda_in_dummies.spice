* Layout-only devices of dda_in, in the schematic's LVS form.  The schematic
* should carry these (then signoff.py stops appending this file):
* input-pair end dummies, one finger 10u/0.5u each, gate/drain/source/bulk on VSS
MMD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
MMD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1

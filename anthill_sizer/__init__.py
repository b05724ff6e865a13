"""anthill-sizer: gm/ID sizing for IHP SG13G2 1.2 V CMOS, proved on a biosensor TIA and VGA."""

* typed out by scripts/mknet.py; edit the script, not this file

.subckt rowload WLRW WLW REF REFSET VDDA VSS
rwlrw1 WLRW wlrw1 0.38
cwlrw1 wlrw1 VSS 0.4f
rwlw1 WLW wlw1 0.38
cwlw1 wlw1 VSS 0.4f
rref1 REF ref1 0.38
cref1 ref1 VSS 0.4f
rrefset1 REFSET refset1 0.38
crefset1 refset1 VSS 0.4f
xcell1 VDDA VDDA wlrw1 wlw1 VDDA VSS cell4t
xref1 VDDA VDDA ref1 refset1 VDDA VSS refcell
rwlrw2 wlrw1 wlrw2 0.38
cwlrw2 wlrw2 VSS 0.4f
rwlw2 wlw1 wlw2 0.38
cwlw2 wlw2 VSS 0.4f
rref2 ref1 ref2 0.38
cref2 ref2 VSS 0.4f
rrefset2 refset1 refset2 0.38
crefset2 refset2 VSS 0.4f
xcell2 VDDA VDDA wlrw2 wlw2 VDDA VSS cell4t
xref2 VDDA VDDA ref2 refset2 VDDA VSS refcell
rwlrw3 wlrw2 wlrw3 0.38
cwlrw3 wlrw3 VSS 0.4f
rwlw3 wlw2 wlw3 0.38
cwlw3 wlw3 VSS 0.4f
rref3 ref2 ref3 0.38
cref3 ref3 VSS 0.4f
rrefset3 refset2 refset3 0.38
crefset3 refset3 VSS 0.4f
xcell3 VDDA VDDA wlrw3 wlw3 VDDA VSS cell4t
xref3 VDDA VDDA ref3 refset3 VDDA VSS refcell
rwlrw4 wlrw3 wlrw4 0.38
cwlrw4 wlrw4 VSS 0.4f
rwlw4 wlw3 wlw4 0.38
cwlw4 wlw4 VSS 0.4f
rref4 ref3 ref4 0.38
cref4 ref4 VSS 0.4f
rrefset4 refset3 refset4 0.38
crefset4 refset4 VSS 0.4f
xcell4 VDDA VDDA wlrw4 wlw4 VDDA VSS cell4t
xref4 VDDA VDDA ref4 refset4 VDDA VSS refcell
rwlrw5 wlrw4 wlrw5 0.38
cwlrw5 wlrw5 VSS 0.4f
rwlw5 wlw4 wlw5 0.38
cwlw5 wlw5 VSS 0.4f
rref5 ref4 ref5 0.38
cref5 ref5 VSS 0.4f
rrefset5 refset4 refset5 0.38
crefset5 refset5 VSS 0.4f
xcell5 VDDA VDDA wlrw5 wlw5 VDDA VSS cell4t
xref5 VDDA VDDA ref5 refset5 VDDA VSS refcell
rwlrw6 wlrw5 wlrw6 0.38
cwlrw6 wlrw6 VSS 0.4f
rwlw6 wlw5 wlw6 0.38
cwlw6 wlw6 VSS 0.4f
rref6 ref5 ref6 0.38
cref6 ref6 VSS 0.4f
rrefset6 refset5 refset6 0.38
crefset6 refset6 VSS 0.4f
xcell6 VDDA VDDA wlrw6 wlw6 VDDA VSS cell4t
xref6 VDDA VDDA ref6 refset6 VDDA VSS refcell
rwlrw7 wlrw6 wlrw7 0.38
cwlrw7 wlrw7 VSS 0.4f
rwlw7 wlw6 wlw7 0.38
cwlw7 wlw7 VSS 0.4f
rref7 ref6 ref7 0.38
cref7 ref7 VSS 0.4f
rrefset7 refset6 refset7 0.38
crefset7 refset7 VSS 0.4f
xcell7 VDDA VDDA wlrw7 wlw7 VDDA VSS cell4t
xref7 VDDA VDDA ref7 refset7 VDDA VSS refcell
rwlrw8 wlrw7 wlrw8 0.38
cwlrw8 wlrw8 VSS 0.4f
rwlw8 wlw7 wlw8 0.38
cwlw8 wlw8 VSS 0.4f
rref8 ref7 ref8 0.38
cref8 ref8 VSS 0.4f
rrefset8 refset7 refset8 0.38
crefset8 refset8 VSS 0.4f
xcell8 VDDA VDDA wlrw8 wlw8 VDDA VSS cell4t
xref8 VDDA VDDA ref8 refset8 VDDA VSS refcell
rwlrw9 wlrw8 wlrw9 0.38
cwlrw9 wlrw9 VSS 0.4f
rwlw9 wlw8 wlw9 0.38
cwlw9 wlw9 VSS 0.4f
rref9 ref8 ref9 0.38
cref9 ref9 VSS 0.4f
rrefset9 refset8 refset9 0.38
crefset9 refset9 VSS 0.4f
xcell9 VDDA VDDA wlrw9 wlw9 VDDA VSS cell4t
xref9 VDDA VDDA ref9 refset9 VDDA VSS refcell
rwlrw10 wlrw9 wlrw10 0.38
cwlrw10 wlrw10 VSS 0.4f
rwlw10 wlw9 wlw10 0.38
cwlw10 wlw10 VSS 0.4f
rref10 ref9 ref10 0.38
cref10 ref10 VSS 0.4f
rrefset10 refset9 refset10 0.38
crefset10 refset10 VSS 0.4f
xcell10 VDDA VDDA wlrw10 wlw10 VDDA VSS cell4t
xref10 VDDA VDDA ref10 refset10 VDDA VSS refcell
rwlrw11 wlrw10 wlrw11 0.38
cwlrw11 wlrw11 VSS 0.4f
rwlw11 wlw10 wlw11 0.38
cwlw11 wlw11 VSS 0.4f
rref11 ref10 ref11 0.38
cref11 ref11 VSS 0.4f
rrefset11 refset10 refset11 0.38
crefset11 refset11 VSS 0.4f
xcell11 VDDA VDDA wlrw11 wlw11 VDDA VSS cell4t
xref11 VDDA VDDA ref11 refset11 VDDA VSS refcell
rwlrw12 wlrw11 wlrw12 0.38
cwlrw12 wlrw12 VSS 0.4f
rwlw12 wlw11 wlw12 0.38
cwlw12 wlw12 VSS 0.4f
rref12 ref11 ref12 0.38
cref12 ref12 VSS 0.4f
rrefset12 refset11 refset12 0.38
crefset12 refset12 VSS 0.4f
xcell12 VDDA VDDA wlrw12 wlw12 VDDA VSS cell4t
xref12 VDDA VDDA ref12 refset12 VDDA VSS refcell
rwlrw13 wlrw12 wlrw13 0.38
cwlrw13 wlrw13 VSS 0.4f
rwlw13 wlw12 wlw13 0.38
cwlw13 wlw13 VSS 0.4f
rref13 ref12 ref13 0.38
cref13 ref13 VSS 0.4f
rrefset13 refset12 refset13 0.38
crefset13 refset13 VSS 0.4f
xcell13 VDDA VDDA wlrw13 wlw13 VDDA VSS cell4t
xref13 VDDA VDDA ref13 refset13 VDDA VSS refcell
rwlrw14 wlrw13 wlrw14 0.38
cwlrw14 wlrw14 VSS 0.4f
rwlw14 wlw13 wlw14 0.38
cwlw14 wlw14 VSS 0.4f
rref14 ref13 ref14 0.38
cref14 ref14 VSS 0.4f
rrefset14 refset13 refset14 0.38
crefset14 refset14 VSS 0.4f
xcell14 VDDA VDDA wlrw14 wlw14 VDDA VSS cell4t
xref14 VDDA VDDA ref14 refset14 VDDA VSS refcell
rwlrw15 wlrw14 wlrw15 0.38
cwlrw15 wlrw15 VSS 0.4f
rwlw15 wlw14 wlw15 0.38
cwlw15 wlw15 VSS 0.4f
rref15 ref14 ref15 0.38
cref15 ref15 VSS 0.4f
rrefset15 refset14 refset15 0.38
crefset15 refset15 VSS 0.4f
xcell15 VDDA VDDA wlrw15 wlw15 VDDA VSS cell4t
xref15 VDDA VDDA ref15 refset15 VDDA VSS refcell
.ends rowload

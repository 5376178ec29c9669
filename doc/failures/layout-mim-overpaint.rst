Capacitor plates broken by via pads
===================================

Via pads painted inside a MIM unit replaced the capacitor layers under them: a metal3 pad for the
bottom plate's exit turned part of the ``mimcap`` layer into plain metal3, and metal4 painted over the
top plate replaced part of its contact array. Magic then counted a capacitor short of its area and
flagged the via spacing rule (capm.5). Every pad now sits on a tab outside the capacitor, and the
column straps meet the top plate at the edge of its contact array.

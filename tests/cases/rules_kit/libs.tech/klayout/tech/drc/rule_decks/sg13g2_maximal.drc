# ----------------------------------------------------------------------
# sg13g2_maximal.drc  Cut-down maximal deck for rule table tests
# ----------------------------------------------------------------------
-> do
    Activ.width(0.15.um)
end.().output("Act.c", "Min. Activ drain/source extension = 0.23")
end.().output("Act.d", "Min. Activ area (µm²) = 0.122")
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.().output("pSD.c", "Min. pSD enclosure of P+Activ in NWell = 0.18")
end.().output("pSD.d", "Min. pSD space to unrelated N+Activ in PWell = 0.18")
end.().output("pSD.i", "Min. pSD enclosure of PFET gate not inside ThickGateOx = 0.30")
end.().output("pSD.j", "Min. pSD space to NFET gate not inside ThickGateOx = 0.30")
end.().output("NW.a", "Min. NWell width = 0.62")
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.31")
end.().output("NW.d", "Min. NWell space to external N+Activ not inside ThickGateOx = 0.31")
end.().output("NW.e", "Min. NWell enclosure of NWell tie in N+Activ = 0.24")
end.().output("NW.f", "Min. NWell space to substrate tie in P+Activ = 0.24")
# end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.99")
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
end.().output("Cnt.g", "Cont must be within Activ or GatPoly")
end.().output("M1.c", "Min. Metal1 enclosure of Cont = 0.00")
end.().output("M1.c1", "Min. Metal1 endcap enclosure of Cont = 0.05")
end.().output("M1.d", "Min. Metal1 area (µm²) = 0.09")
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
end.().output("V1.c1", "Min. Metal1 endcap enclosure of Via1 = 0.05")
end.().output("LU.a", "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00")

# N-tap strips meeting at the source well's corners

The first draw of `coifa_stage2` ran the two side n-tap strips of the source's well up into the top strip, so that the three strips overlapped at the upper corners. The drc check of `signoff run signoff/coifa_stage2.toml --only drc,lvs -j 2` failed with 20 errors at those corners, from KLayout's licon.1, licon.3, ct.1 and ct.2 and from Magic's mcon.2 and licon.1. Each strip placed its own contact row, and the rows overlapped.

The side strips were then stopped 0.5 µm below the top strip and joined to it by met1. The next run failed with 2 errors of KLayout's nsdm.1 (0.38 µm), since the implants of the two strips left only 0.25 µm between them. The side strips now stop 0.7 µm below the top strip, and the same command passed both decks.

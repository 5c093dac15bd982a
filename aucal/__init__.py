"""aucal: post-processing for the aucal exposure channel's benches (see aucal.measure)."""

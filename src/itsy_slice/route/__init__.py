"""Routing: the in-cell maze router (li1/met1) and the channel router."""

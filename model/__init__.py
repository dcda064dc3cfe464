"""Behavioural model of the receiver front end, built on block runs at one corner."""

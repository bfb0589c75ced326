"""Thimod measurement routines shared by the benches and the loop model."""

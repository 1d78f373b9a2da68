.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met while building Orcet
.. ----------------------------------------------------------------------------

========================
Orcet design notes
========================

Each note below records a failure met in simulation while the first cut was
built, with its cause and the fix that was made. Figures come from schematic
(transistor) runs of the named bench unless a note says otherwise.


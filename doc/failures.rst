Design failures
===============

Each entry is a design failure met while building bordrive, with its cause and its fix. The run
that showed it is named, so the case can be repeated.

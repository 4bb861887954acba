#!/bin/sh
cat "$CROSSINGS_LOG"

Cascode bulk on its drain
=========================

The bias amplifier's tail cascode had its bulk tied to its drain, which
forward-biased its source junction. The bulk now goes to its source.
